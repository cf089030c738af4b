amp_stb: bbamp loop gain by Tian's method, differential (three CH2 states) and common mode
* Tian's probe: the amplifier is bbcore, whose output stage (oqp/oqn) drives the loop's side
* (outp/outn) through a 0 V source (Vstb*) here, and a 0 A source (Istb*) can inject into the
* output stage's side; both are excited with alter. Run 1 injects voltage, run 2 current,
* antisymmetrically for the differential loop and symmetrically for the common-mode loop. With x
* the output stage's node and i the current from it into the pin through the probe:
*   T = (2 (A D - B C) - A + D) / (2 (B C - A D) + A - D + 1),
*   A = v(x), B = i in run 1; C = v(x), D = i in run 2.
* One amplifier, its bench iba set to gmref's output at this corner (a short transient of gmref
* in this deck, before the operating point), CH2 (100 fF) on each summing node and the comparator
* (precharging) plus 10 fF of wire on each output. CH2's top plate is put in each state by alter
* between the ac runs, none of which moves the DC point:
*   float: the reset half slot, 3 fF of switch junctions and a 10 Gohm leakage stand-in
*   cr:    on a 100 fF rotating capacitor through 1 kohm (the dump)
*   gnd:   held at 0.4 V through 1 kohm (the switch)
* The working point is tracked out of reset (arst swept down to 0 V) and handed to Newton as hints.
.include gmref_bias.inc

* bench currents and arst, set in the control block (alterparam, then reset)
.param iba_bench=10u ibc_bench=10u arst_level={vddd}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Varst arst 0 {arst_level}
Vckc ckc 0 0
Vq4 vq4 0 0.4

* amplifier and probe
XD sump sumn oqp oqn outp outn vcm iba arst en vdd 0 bbcore
Vstbp oqp outp dc 0
Istbp 0 oqp dc 0
Vstbn oqn outn dc 0
Istbn 0 oqn dc 0
Iba 0 iba dc {iba_bench}

* CH2 and its top plate's three states (1 kohm closes a state, 1e15 ohm opens it)
XCp tp sump cap_cmim w=8.11u l=8.11u
XCn tn sumn cap_cmim w=8.11u l=8.11u
Cjp tp 0 3f
Cjn tn 0 3f
Rlp tp vq4 10G
Rln tn vq4 10G
Rcrp tp crp 1e15
Rcrn tn crn 1e15
XRp crp 0 cap_cmim w=8.11u l=8.11u
XRn crn 0 cap_cmim w=8.11u l=8.11u
Rgp tp vq4 1e15
Rgn tn vq4 1e15

* comparator load, its threshold from vcm +- 20 mV through 10 kohm
Cwp outp 0 10f
Cwn outn 0 10f
Etp vtps 0 vcm 0 1
Etn vtns 0 vcm 0 1
Vtp vtps vtq -20m
Vtn vtns vtr 20m
Rtp vtq vthp 10k
Rtn vtr vthn 10k
XC outp outn vthp vthn ckc ibc dout vddd 0 cmp
Ibc 0 ibc dc {ibc_bench}
XL dl dout vddd 0 sg13g2_buf_1

* working-point hints: rough tt values here, replaced in the control block by the point tracked
* out of reset
.param hint_iba=0.33 hint_vcm=0.71 hint_sum=0.72 hint_out=0.72 hint_pbl=0.6 hint_vs=0.35
+ hint_tail=0.4 hint_d=0.65 hint_cmx=0.6 hint_cmy=0.6 hint_hpg=0.45 hint_hm=0.72 hint_ta1=0.2
+ hint_ta2=0.2 hint_c_ibc=0.45 hint_c_tsig=0.5 hint_c_tthr=0.5 hint_c_ws1=0.5 hint_c_ws2=0.5
+ hint_c_fa=1.2 hint_c_fb=1.2 hint_c_gp=0.72 hint_c_gn=0.72 hint_c_ckb=1.2 hint_c_ls=0.5
+ hint_c_oa=0 hint_c_ob=0 hint_c_sn=1.2 hint_c_rn=1.2 hint_c_sa=0 hint_c_sb=0 hint_c_q1=1.2
+ hint_c_q=0 hint_c_qb=1.2 hint_c_q2=1.2 hint_c_qd=1.2 hint_c_dout=0 hint_c_dl=0 hint_c_net1=1.2
.nodeset v(iba)={hint_iba} v(vcm)={hint_vcm} v(sump)={hint_sum} v(sumn)={hint_sum}
+ v(oqp)={hint_out} v(oqn)={hint_out} v(outp)={hint_out} v(outn)={hint_out}
+ v(xd.pbl)={hint_pbl} v(xd.vs)={hint_vs} v(xd.tail)={hint_tail} v(xd.d1)={hint_d}
+ v(xd.d2)={hint_d} v(xd.cz1)={hint_d} v(xd.cz2)={hint_d} v(xd.cmx)={hint_cmx}
+ v(xd.cmy)={hint_cmy} v(xd.hpg)={hint_hpg} v(xd.hm1)={hint_hm} v(xd.hm2)={hint_hm}
+ v(xd.ta1)={hint_ta1} v(xd.tb1)={hint_ta1} v(xd.ta2)={hint_ta2} v(xd.tb2)={hint_ta2}
+ v(ibc)={hint_c_ibc} v(xc.tsig)={hint_c_tsig} v(xc.tthr)={hint_c_tthr} v(xc.ws1)={hint_c_ws1}
+ v(xc.ws2)={hint_c_ws2} v(xc.fa)={hint_c_fa} v(xc.fb)={hint_c_fb} v(xc.gp)={hint_c_gp}
+ v(xc.gn)={hint_c_gn} v(xc.ckb)={hint_c_ckb} v(xc.ls)={hint_c_ls} v(xc.oa)={hint_c_oa}
+ v(xc.ob)={hint_c_ob} v(xc.sn)={hint_c_sn} v(xc.rn)={hint_c_rn} v(xc.sa)={hint_c_sa}
+ v(xc.sb)={hint_c_sb} v(xc.q1)={hint_c_q1} v(xc.q)={hint_c_q} v(xc.qb)={hint_c_qb}
+ v(xc.q2)={hint_c_q2} v(xc.qd)={hint_c_qd} v(dout)={hint_c_dout} v(dl)={hint_c_dl}
+ v(xl.net1)={hint_c_net1}
.control
* reference currents at this corner, the amplifier in reset
let gr_iba = 0
let gr_ibc = 0
tran 20p 60n
meas tran gr_iba avg i(vgr_a) from=48.889n to=60n
meas tran gr_ibc avg i(vgr_c) from=48.889n to=60n
if gr_iba < 1u
  echo "gmref gave no bias current: no figures"
  quit 1
end
if gr_ibc < 1u
  echo "gmref gave no comparator bias current: no figures"
  quit 1
end
let iba_ua = 1e6*gr_iba
let ibc_ua = 1e6*gr_ibc
print iba_ua ibc_ua
alterparam iba_bench = $&gr_iba
alterparam ibc_bench = $&gr_ibc
reset

* working point, tracked out of reset
* At ss (-40 C) Newton from rough hints fails on this amplifier. Gmin stepping ends in a false state
* (summing nodes near 0 V, outputs near 0.5 V, pseudo-resistors and input pair off) whose residual
* is femtoamps, other paths end in NaN, and the transient fallback stops far from DC. In reset,
* arst's gates put each summing node on its output and Newton converges; the sweep of arst down
* to 0 V follows that solution out of reset.
let ok_track = 0
let arst_start = @varst[dc]
dc varst $&arst_start 0 -20m
let last = length(v(sump)) - 1
let ok_track = abs(v(arst)[last]) lt 1u and v(iba)[last] gt 0.1 and v(xd.tail)[last] gt 0.1
if ok_track = 0
  echo "no working point out of reset: no figures"
  quit 1
end

* hints from the tracked point
* The comparator's bias and latch are among them: with equal inputs its latch rests midway, and
* without those hints Newton failed again.
let h = v(iba)[last]
alterparam hint_iba = $&h
let h = v(vcm)[last]
alterparam hint_vcm = $&h
let h = v(sump)[last]
alterparam hint_sum = $&h
let h = v(oqp)[last]
alterparam hint_out = $&h
let h = v(xd.pbl)[last]
alterparam hint_pbl = $&h
let h = v(xd.vs)[last]
alterparam hint_vs = $&h
let h = v(xd.tail)[last]
alterparam hint_tail = $&h
let h = v(xd.d1)[last]
alterparam hint_d = $&h
let h = v(xd.cmx)[last]
alterparam hint_cmx = $&h
let h = v(xd.cmy)[last]
alterparam hint_cmy = $&h
let h = v(xd.hpg)[last]
alterparam hint_hpg = $&h
let h = v(xd.hm1)[last]
alterparam hint_hm = $&h
let h = v(xd.ta1)[last]
alterparam hint_ta1 = $&h
let h = v(xd.ta2)[last]
alterparam hint_ta2 = $&h
let h = v(ibc)[last]
alterparam hint_c_ibc = $&h
let h = v(xc.tsig)[last]
alterparam hint_c_tsig = $&h
let h = v(xc.tthr)[last]
alterparam hint_c_tthr = $&h
let h = v(xc.ws1)[last]
alterparam hint_c_ws1 = $&h
let h = v(xc.ws2)[last]
alterparam hint_c_ws2 = $&h
let h = v(xc.fa)[last]
alterparam hint_c_fa = $&h
let h = v(xc.fb)[last]
alterparam hint_c_fb = $&h
let h = v(xc.gp)[last]
alterparam hint_c_gp = $&h
let h = v(xc.gn)[last]
alterparam hint_c_gn = $&h
let h = v(xc.ckb)[last]
alterparam hint_c_ckb = $&h
let h = v(xc.ls)[last]
alterparam hint_c_ls = $&h
let h = v(xc.oa)[last]
alterparam hint_c_oa = $&h
let h = v(xc.ob)[last]
alterparam hint_c_ob = $&h
let h = v(xc.sn)[last]
alterparam hint_c_sn = $&h
let h = v(xc.rn)[last]
alterparam hint_c_rn = $&h
let h = v(xc.sa)[last]
alterparam hint_c_sa = $&h
let h = v(xc.sb)[last]
alterparam hint_c_sb = $&h
let h = v(xc.q1)[last]
alterparam hint_c_q1 = $&h
let h = v(xc.q)[last]
alterparam hint_c_q = $&h
let h = v(xc.qb)[last]
alterparam hint_c_qb = $&h
let h = v(xc.q2)[last]
alterparam hint_c_q2 = $&h
let h = v(xc.qd)[last]
alterparam hint_c_qd = $&h
let h = v(dout)[last]
alterparam hint_c_dout = $&h
let h = v(dl)[last]
alterparam hint_c_dl = $&h
let h = v(xl.net1)[last]
alterparam hint_c_net1 = $&h
alterparam arst_level = 0
reset

* working point for the ac runs, Newton from those hints
* the summing nodes must sit on the outputs through the pseudo-resistors: a state off DC (a failed
* Newton left to the transient fallback) is refused
op
let ep = abs(v(sump)-v(outn))
let en = abs(v(sumn)-v(outp))
let sum_err_mv = 1e3*ep
if en > ep
  let sum_err_mv = 1e3*en
end
let vout_cm_v = (v(outp)+v(outn))/2
let tail_v = v(xd.tail)
let iba_set_ua = 1e6*@iba[dc]
print sum_err_mv vout_cm_v tail_v iba_set_ua
if sum_err_mv > 2
  echo "summing nodes off their outputs: not a DC working point, no figures"
  quit 1
end

* each loop and state: run 1 injects voltage, run 2 current; the n side's phase sets the loop
* (differential: n opposite p; common mode: n with p). The grid is that of dec 40 from 10 kHz,
* cut to 1 MHz to 10 GHz, where every crossing lies.
* dm, CH2 float
alter rcrp = 1e15
alter rcrn = 1e15
alter rgp = 1e15
alter rgn = 1e15
alter @istbp[acmag]=0
alter @istbn[acmag]=0
alter @vstbp[acmag]=1
alter @vstbp[acphase]=180
alter @vstbn[acmag]=1
alter @vstbn[acphase]=0
ac dec 40 1meg 10g
let a = v(oqp)
let b = i(vstbp)
alter @vstbp[acmag]=0
alter @vstbn[acmag]=0
alter @istbp[acmag]=1
alter @istbp[acphase]=0
alter @istbn[acmag]=1
alter @istbn[acphase]=180
ac dec 40 1meg 10g
let c = v(oqp)
let d = i(vstbp)
let t1 = (2*(ac1.a*d - ac1.b*c) - ac1.a + d)/(2*(ac1.b*c - ac1.a*d) + ac1.a - d + 1)
let tm1 = mag(t1)
let tp1 = 180/pi*cph(t1)
meas ac fu1 when tm1=1 fall=1
meas ac ph1 find tp1 at=fu1
let pm1 = 180 + ph1

* dm, CH2 cr
alter rcrp = 1k
alter rcrn = 1k
alter rgp = 1e15
alter rgn = 1e15
alter @istbp[acmag]=0
alter @istbn[acmag]=0
alter @vstbp[acmag]=1
alter @vstbp[acphase]=180
alter @vstbn[acmag]=1
alter @vstbn[acphase]=0
ac dec 40 1meg 10g
let a = v(oqp)
let b = i(vstbp)
alter @vstbp[acmag]=0
alter @vstbn[acmag]=0
alter @istbp[acmag]=1
alter @istbp[acphase]=0
alter @istbn[acmag]=1
alter @istbn[acphase]=180
ac dec 40 1meg 10g
let c = v(oqp)
let d = i(vstbp)
let t2 = (2*(ac3.a*d - ac3.b*c) - ac3.a + d)/(2*(ac3.b*c - ac3.a*d) + ac3.a - d + 1)
let tm2 = mag(t2)
let tp2 = 180/pi*cph(t2)
meas ac fu2 when tm2=1 fall=1
meas ac ph2 find tp2 at=fu2
let pm2 = 180 + ph2

* dm, CH2 gnd
alter rcrp = 1e15
alter rcrn = 1e15
alter rgp = 1k
alter rgn = 1k
alter @istbp[acmag]=0
alter @istbn[acmag]=0
alter @vstbp[acmag]=1
alter @vstbp[acphase]=180
alter @vstbn[acmag]=1
alter @vstbn[acphase]=0
ac dec 40 1meg 10g
let a = v(oqp)
let b = i(vstbp)
alter @vstbp[acmag]=0
alter @vstbn[acmag]=0
alter @istbp[acmag]=1
alter @istbp[acphase]=0
alter @istbn[acmag]=1
alter @istbn[acphase]=180
ac dec 40 1meg 10g
let c = v(oqp)
let d = i(vstbp)
let t3 = (2*(ac5.a*d - ac5.b*c) - ac5.a + d)/(2*(ac5.b*c - ac5.a*d) + ac5.a - d + 1)
let tm3 = mag(t3)
let tp3 = 180/pi*cph(t3)
meas ac fu3 when tm3=1 fall=1
meas ac ph3 find tp3 at=fu3
let pm3 = 180 + ph3

* cm, CH2 float
alter rcrp = 1e15
alter rcrn = 1e15
alter rgp = 1e15
alter rgn = 1e15
alter @istbp[acmag]=0
alter @istbn[acmag]=0
alter @vstbp[acmag]=1
alter @vstbp[acphase]=180
alter @vstbn[acmag]=1
alter @vstbn[acphase]=180
ac dec 40 1meg 10g
let a = v(oqp)
let b = i(vstbp)
alter @vstbp[acmag]=0
alter @vstbn[acmag]=0
alter @istbp[acmag]=1
alter @istbp[acphase]=0
alter @istbn[acmag]=1
alter @istbn[acphase]=0
ac dec 40 1meg 10g
let c = v(oqp)
let d = i(vstbp)
let t4 = (2*(ac7.a*d - ac7.b*c) - ac7.a + d)/(2*(ac7.b*c - ac7.a*d) + ac7.a - d + 1)
let tm4 = mag(t4)
let tp4 = 180/pi*cph(t4)
meas ac fu4 when tm4=1 fall=1
meas ac ph4 find tp4 at=fu4
let pm4 = 180 + ph4

* cm, CH2 cr
alter rcrp = 1k
alter rcrn = 1k
alter rgp = 1e15
alter rgn = 1e15
alter @istbp[acmag]=0
alter @istbn[acmag]=0
alter @vstbp[acmag]=1
alter @vstbp[acphase]=180
alter @vstbn[acmag]=1
alter @vstbn[acphase]=180
ac dec 40 1meg 10g
let a = v(oqp)
let b = i(vstbp)
alter @vstbp[acmag]=0
alter @vstbn[acmag]=0
alter @istbp[acmag]=1
alter @istbp[acphase]=0
alter @istbn[acmag]=1
alter @istbn[acphase]=0
ac dec 40 1meg 10g
let c = v(oqp)
let d = i(vstbp)
let t5 = (2*(ac9.a*d - ac9.b*c) - ac9.a + d)/(2*(ac9.b*c - ac9.a*d) + ac9.a - d + 1)
let tm5 = mag(t5)
let tp5 = 180/pi*cph(t5)
meas ac fu5 when tm5=1 fall=1
meas ac ph5 find tp5 at=fu5
let pm5 = 180 + ph5

* cm, CH2 gnd
alter rcrp = 1e15
alter rcrn = 1e15
alter rgp = 1k
alter rgn = 1k
alter @istbp[acmag]=0
alter @istbn[acmag]=0
alter @vstbp[acmag]=1
alter @vstbp[acphase]=180
alter @vstbn[acmag]=1
alter @vstbn[acphase]=180
ac dec 40 1meg 10g
let a = v(oqp)
let b = i(vstbp)
alter @vstbp[acmag]=0
alter @vstbn[acmag]=0
alter @istbp[acmag]=1
alter @istbp[acphase]=0
alter @istbn[acmag]=1
alter @istbn[acphase]=0
ac dec 40 1meg 10g
let c = v(oqp)
let d = i(vstbp)
let t6 = (2*(ac11.a*d - ac11.b*c) - ac11.a + d)/(2*(ac11.b*c - ac11.a*d) + ac11.a - d + 1)
let tm6 = mag(t6)
let tp6 = 180/pi*cph(t6)
meas ac fu6 when tm6=1 fall=1
meas ac ph6 find tp6 at=fu6
let pm6 = 180 + ph6

* figures: the worst state of each loop (each loop's measures sit in its run-2 plot)
let pm_float_deg = ac2.pm1
let pm_cr_deg = ac4.pm2
let pm_gnd_deg = ac6.pm3
let pm_cm_float_deg = ac8.pm4
let pm_cm_cr_deg = ac10.pm5
let pm_cm_gnd_deg = ac12.pm6
let ugf_float_mhz = ac2.fu1/1e6
let ugf_gnd_mhz = ac6.fu3/1e6
let ugf_cm_mhz = ac8.fu4/1e6
compose pmd values $&pm_float_deg $&pm_cr_deg $&pm_gnd_deg
compose pmc values $&pm_cm_float_deg $&pm_cm_cr_deg $&pm_cm_gnd_deg
let pm_deg = vecmin(pmd)
let pm_cm_deg = vecmin(pmc)
print pm_float_deg pm_cr_deg pm_gnd_deg ugf_float_mhz ugf_gnd_mhz ugf_cm_mhz
print pm_cm_float_deg pm_cm_cr_deg pm_cm_gnd_deg
print pm_deg
print pm_cm_deg
.endc
.end
