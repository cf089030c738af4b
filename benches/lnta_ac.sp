lnta_ac: transconductor bias, gm, output admittance and input network at 900 MHz (DR-1, DR-2)
* Three copies of the same lnta, each behind the 50 ohm source and the L-match, each with
* its own bench sink on ibl, set to what gmref gives lnta at this corner (a short transient of
* gmref on bench clocks, in this deck, before the operating point):
*   A  out loaded by a filter stand-in (lo switch on into CH1 + CR, lob switch off into the
*      other side): supply current, bias, gain from the port's incident voltage to the gate;
*   B  out AC-shorted through an ammeter (1 uF to ground, open at DC so the bias is the
*      block's own): gm = i(out) / v(gate) at 900 MHz;
*   C  source off, 1 A AC into out with the filter stand-in removed: the output admittance
*      that the commutated node sees (Rout, Cout), through Rf and the gate network too.
.include lmatch.inc
.include gmref_bias.inc

Vdd vdd 0 {vdd}
VddA vdda 0 {vdd}
Ven en_s 0 {vddd}
Ren en_s en 50
Vfr frst_s 0 0
Rfr frst_s frst 50

* --- A: gain to the gate, bias, supply current ---
VsA srcA 0 dc 0 ac 2
RsA srcA portA 50
XmA portA rfinA lmatch
IblA iblA 0 dc 10u
XA rfinA outA iblA en frst vdda 0 lnta
* filter stand-in: one 2 um switch on (gate at vddd) into CH1 + CR = 900 fF, one off
XSonA outA en c1A 0 sg13_lv_nmos w=2u l=0.13u ng=2
XSofA outA 0 c2A 0 sg13_lv_nmos w=2u l=0.13u ng=2
C1A c1A 0 0.9p
C2A c2A 0 0.9p

* --- B: gm into an AC short ---
VsB srcB 0 dc 0 ac 2
RsB srcB portB 50
XmB portB rfinB lmatch
IblB iblB 0 dc 10u
XB rfinB outB iblB en frst vdd 0 lnta
VamB outB amB 0
CbigB amB 0 1u

* --- C: output admittance with the source at rest ---
VsC srcC 0 dc 0
RsC srcC portC 50
XmC portC rfinC lmatch
IblC iblC 0 dc 10u
XC rfinC outC iblC en frst vdd 0 lnta
IoC 0 outC dc 0 ac 1

.control
* reference current at this corner
let gr_ibl = 0
tran 20p 60n
meas tran gr_ibl avg i(vgr_l) from=48.889n to=60n
* power the reference's copy off: with no DC path of its own it has no operating point,
* and bbamp_ac's failed on it at ss with bcs passives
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
alter @iblc[dc] = gr_ibl

op
let i_lnta_ua = -1e6*i(vdda)
let vout_dc = v(outa)
let vgate_dc = v(xa.gn)
print i_lnta_ua vout_dc vgate_dc
* saturation margin of the stack: the smallest Vds - Vdsat of Mn, Mnc, Mpc, Mp (PSP's vdss)
let sat_mn_mv = 1e3*(@n.xa.xmn.nsg13_lv_nmos[vds] - @n.xa.xmn.nsg13_lv_nmos[vdss])
let sat_mnc_mv = 1e3*(@n.xa.xmnc.nsg13_lv_nmos[vds] - @n.xa.xmnc.nsg13_lv_nmos[vdss])
let sat_mpc_mv = 1e3*(@n.xa.xmpc.nsg13_lv_pmos[vds] - @n.xa.xmpc.nsg13_lv_pmos[vdss])
let sat_mp_mv = 1e3*(@n.xa.xmp.nsg13_lv_pmos[vds] - @n.xa.xmp.nsg13_lv_pmos[vdss])
let sat_margin_mv = sat_mn_mv
if sat_mnc_mv < sat_margin_mv
  let sat_margin_mv = sat_mnc_mv
end
if sat_mpc_mv < sat_margin_mv
  let sat_margin_mv = sat_mpc_mv
end
if sat_mp_mv < sat_margin_mv
  let sat_margin_mv = sat_mp_mv
end
print sat_mn_mv sat_mnc_mv sat_mpc_mv sat_mp_mv sat_margin_mv
ac lin 1 900meg 900meg
let gm_ms = 1e3*mag(i(vamb)/v(xb.gn))
let yout = 1/v(outc)
let rout_kohm = 1e-3/real(yout)
let cout_ff = 1e15*imag(yout)/(2*pi*900e6)
print gm_ms rout_kohm cout_ff
ac lin 1 905meg 905meg
let gate_gain_db = 20*log10(mag(v(xa.gn)))
let rfin_gain_db = 20*log10(mag(v(rfina)))
print gate_gain_db rfin_gain_db
.endc
.end
