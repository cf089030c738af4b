lnta_ac: transconductor bias, gm, output admittance and input network at 900 MHz (DR-1, DR-2)
* Three copies of the same lnta, each behind the 50 ohm source and the L-match, each with
* its own 10 uA bench sink on ibl (the stand-in for bbamp's constant-gm reference):
*   A  out loaded by a filter stand-in (lo switch on into CH1 + CR, lob switch off into the
*      other side): supply current, bias, gain from the port's incident voltage to the gate;
*   B  out AC-shorted through an ammeter (1 uF to ground, open at DC so the bias is the
*      block's own): gm = i(out) / v(gate) at 900 MHz;
*   C  source off, 1 A AC into out with the filter stand-in removed: the output admittance
*      that the commutated node sees (Rout, Cout), through Rf and the gate network too.
.include lmatch.inc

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
IblA iblA 0 10u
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
IblB iblB 0 10u
XB rfinB outB iblB en frst vdd 0 lnta
VamB outB amB 0
CbigB amB 0 1u

* --- C: output admittance with the source at rest ---
VsC srcC 0 dc 0
RsC srcC portC 50
XmC portC rfinC lmatch
IblC iblC 0 10u
XC rfinC outC iblC en frst vdd 0 lnta
IoC 0 outC dc 0 ac 1

.control
op
let i_lnta_ua = -1e6*i(vdda)
let vout_dc = v(outa)
let vgate_dc = v(xa.g)
print i_lnta_ua vout_dc vgate_dc
ac lin 1 900meg 900meg
let gm_ms = 1e3*mag(i(vamb)/v(xb.g))
let yout = 1/v(outc)
let rout_kohm = 1e-3/real(yout)
let cout_ff = 1e15*imag(yout)/(2*pi*900e6)
print gm_ms rout_kohm cout_ff
ac lin 1 905meg 905meg
let gate_gain_db = 20*log10(mag(v(xa.g)))
let rfin_gain_db = 20*log10(mag(v(rfina)))
print gate_gain_db rfin_gain_db
.endc
.end
