model_params: block figures of the wurx model at one corner
.include @HEADER@
.include @NETLIST@
.include @BENCHES@/lmatch.inc

* bench currents from gmref's copy at this corner (model_bias, the same command run)
.param ibl_bench=@IBL@ iba_bench=@IBA@ ibc_bench=@IBC@ arst_level={vddd}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Vfrst frst 0 0
Vpd pd 0 {vddd}
Varst arst 0 {arst_level}

* lnta A: behind the port and the L-match, out into an AC short
* input admittance at rfin, gm from rfin, output noise current
VsA srcA 0 dc 0 ac 1
RsA srcA portA 50
XmA portA rfmA lmatch
VinA rfmA rfinA 0
IblA iblA 0 dc {ibl_bench}
XA rfinA outA iblA en frst vdd 0 lnta
VamA outA amA 0
CbigA amA 0 1u
* noiseless sense of the output current, 1 V/A
HsenA senA 0 VamA 1

* lnta B on csf's commutated node, the source at rest: Rout and Cp
* csf powered down (pd high, every phase low): its internal nodes at 0 V, lo/lob switches off
VsB srcB 0 dc 0
RsB srcB portB 50
XmB portB rfinB lmatch
IblB iblB 0 dc {ibl_bench}
XB rfinB inc iblB en frst vdd 0 lnta
Iinj 0 inc dc 0 ac 0
Xc inc 0 0 0 0 0 0 0 0 frst pd sump sumn vdd 0 csf

* bbamp on csf's CH2: the top plates driven through 1 ohm (no noise of their own to speak of)
Vtp tps 0 dc 0 ac 0
Vtn tns 0 dc 0 ac 0
Rtp tps xc.v2p 1
Rtn tns xc.v2n 1
Xd sump sumn outp outn vcm iba arst en vdd 0 bbamp
Iba 0 iba dc {iba_bench}
Cwp outp 0 4f
Cwn outn 0 4f

* cmp as bbamp's load, clock parked low; threshold from the vcm pin +- 20 mV through 10 kohm
Etp vtps 0 vcm 0 1
Etn vtns 0 vcm 0 1
Vthp vtps vtps2 -20m
Vthn vtns vtns2 20m
Rthp vtps2 vthp 10k
Rthn vtns2 vthn 10k
Xl outp outn vthp vthn 0 ibc doutl vdd 0 cmp
Ibc 0 ibc dc {ibc_bench}
Cdl doutl 0 5f

* commutation switch at the filter's common mode (lnta B's output), 1 mV across
Ecm ncm 0 inc 0 1
Vgon gon 0 {vddd}
Vron dron ncm 1m
XRon dron gon ncm 0 sg13_lv_nmos w=@LO_W@ l=@LO_L@ ng=@LO_NG@

* working-point hints on every net of lnta, bbamp and the cmp load, replaced in the control
* block by the point tracked out of bbamp's reset. Without them each op, ac and noise run
* fell to gmin and source stepping (3 to 10 s each).
@HINT_PARAMS@
@HINT_NODESETS@

.control
* working point, tracked out of bbamp's reset: Newton from rough hints fails at ss and ff
let arst_start = @varst[dc]
dc varst $&arst_start 0 -20m
let last = length(v(sump)) - 1
let ok_track = abs(v(arst)[last]) lt 1u and v(xd.xcore.tail)[last] gt 0.1
if ok_track = 0
  echo "model_params: no working point out of bbamp's reset"
  quit 1
end
@HINT_TRACK@
alterparam arst_level = 0
reset

* working point: each summing node must sit on its output through the pseudo-resistor
op
let err_p = abs(v(sump)-v(outn))
let err_n = abs(v(sumn)-v(outp))
let sum_err_mv = 1e3*max(err_p, err_n)
let vcm_v = v(vcm)
let vout_dc = v(inc)
let vout_a = v(outa)
let ron_ohm = -1e-3/i(vron)
print sum_err_mv vcm_v vout_dc vout_a ron_ohm
if sum_err_mv > 2
  echo "model_params: a summing node is off its output, not a DC working point"
  quit 1
end
let vcm_op = v(vcm)

* lnta A at the carrier: input admittance and gm from rfin
ac lin 1 @F_RF@ @F_RF@
let yin = i(vina)/v(rfina)
let gin_s = real(yin)
let cin_f = imag(yin)/(2*pi*@F_RF@)
let gmc = i(vama)/v(rfina)
let gm_s = mag(gmc)
let gm_deg = 180/pi*cph(gmc)
let rfin_v = mag(v(rfina))
print gin_s cin_f gm_s gm_deg rfin_v

* lnta A's output noise current into the AC short, source and match included
noise v(sena) vsa lin 1 @F_NOISE@ @F_NOISE@
let in_noise_a2hz = onoise_spectrum^2
print in_noise_a2hz
setplot ac1

* the commutated node at the LO: Rout and Cp
alter @vsa[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 @F_LO@ @F_LO@
let ynode = 1/v(inc)
let rout_ohm = 1/real(ynode)
let cp_f = imag(ynode)/(2*pi*@F_LO@)
print rout_ohm cp_f

* bbamp from CH2's top plates to outp - outn
alter @iinj[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 1k 2G
let g = db((v(outp)-v(outn))/(v(xc.v2p)-v(xc.v2n)))
meas ac gmax_db max g
let g3 = gmax_db - 3
meas ac amp_hp_hz when g=g3 rise=1
meas ac amp_bw_hz when g=g3 fall=1
meas ac amp_if_db find g at=@F_IF@
print gmax_db amp_hp_hz amp_bw_hz amp_if_db

* bbamp's output noise, differential, at the IF
noise v(outp,outn) vtp lin 1 @F_IF@ @F_IF@
let amp_noise_v2hz = onoise_spectrum^2
print amp_noise_v2hz

.endc
.end
