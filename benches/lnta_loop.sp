lnta_loop: the transconductor's output bias loop against the filter's averaged load, Tian's probe and a current step
* The loop closes through the output node alone: lnta's output admittance Y (the stack, the
* common-mode paths and the gate's self-bias) against the filter's common-mode capacitance CL,
* about 1.8 pF averaged over the commutation (an operating point freezes lo and lob, so the
* average is placed as a capacitor). The node's characteristic equation is Y + s CL = 0, so its
* loop gain is T = Y / (s CL), with Y from 1 A AC into lnta's bare output (source at rest).
* A second copy, loaded by CL, takes a 1 uA step into its output at 20 ns: peak, final value
* (the average over its last 100 ns) and the time after which it stays within 1 % of it. ibl is a bench sink set to
* gmref's output at this corner (a short transient of gmref in this deck, before the operating
* point).
.include lmatch.inc
.include gmref_bias.inc

.param cload=1.8p
Vdd vdd 0 {vdd}
Ven en 0 {vddd}
Vfr frst 0 0

* admittance copy
VsA srcA 0 0
RsA srcA portA 50
XmA portA rfinA lmatch
IblA iblA 0 dc 10u
XA rfinA outA iblA en frst vdd 0 lnta
Iy 0 outA dc 0 ac 1

* step copy
VsB srcB 0 0
RsB srcB portB 50
XmB portB rfinB lmatch
IblB iblB 0 dc 10u
XB rfinB outB iblB en frst vdd 0 lnta
ClB outB 0 {cload}
Istep 0 outB dc 0 pwl(0 0 20n 0 20.1n 1u)

.control
* reference current at this corner
let gr_ibl = 0
tran 20p 60n
meas tran gr_ibl avg i(vgr_l) from=48.889n to=60n
alter @vgr_dd[dc] = 0
alter @vgr_dl[dc] = 0
if gr_ibl < 1u
  echo "gmref gave no bias current: no figures"
  quit 1
end
let ibl_ua = 1e6*gr_ibl
print ibl_ua
alter @ibla[dc] = gr_ibl
alter @iblb[dc] = gr_ibl

* operating point
op
let vout_dc = v(outa)
print vout_dc

* loop gain
ac dec 40 100k 10g
let cl = 1.8e-12
let t = 1/(v(outa)*j(2*pi*real(frequency)*cl))
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac phu find tp at=fu
let pm_deg = 180 + phu
let ugf_mhz = fu/1e6
let t_dc_db = 20*log10(tm[0])
print pm_deg ugf_mhz t_dc_db

* current step into the second copy
tran 20p 1u
let dv = v(outb) - v(outb)[0]
meas tran dv_final avg dv from=900n to=1u
meas tran dv_peak max dv from=20n to=1u
let band = 0.01*abs(dv_final)
let err = abs(dv - dv_final)
meas tran t_out when err=band fall=last
let overshoot_pct = 100*(dv_peak - dv_final)/dv_final
let settle_ns = 1e9*(t_out - 20n)
let final_mv = 1e3*dv_final
print final_mv overshoot_pct settle_ns
* a step still outside the band in the last 300 ns has no final value to judge
if settle_ns > 680
  echo "lnta_loop: the step did not settle within 1 us"
  quit 1
end
.endc
.end
