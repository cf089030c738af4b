bbamp_ac: closed-loop gain, high-pass corner and bandwidth of bbamp on CH2, its bias current
* bbamp with CH2 = 100 fF (cap_cmim, csf's unit) in series into each summing node, CH2's top
* plates driven differentially (ac 1 V diff) at the filter's common mode 0.4 V through 1 kohm
* (csf's switch). Load: the comparator (precharging) plus 10 fF of wire a side; the
* threshold from vcm +- 20 mV through 10 kohm; ibl on a diode-connected PMOS (lnta's stand-in).
.include /opt/pdk/ihp-sg13g2/libs.tech/../libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Varst arst 0 0
Vckc ckc 0 0
* differential drive on CH2's top plates
Vip vps 0 dc 0.4 ac 0.5
Vin vns 0 dc 0.4 ac 0.5 180
Rsp vps v2p 1k
Rsn vns v2n 1k
XCh2p v2p sump cap_cmim w=8.11u l=8.11u
XCh2n v2n sumn cap_cmim w=8.11u l=8.11u
Xd sump sumn outp outn vcm ibl arst en vdd 0 bbamp
XPl ibl ibl vdl vdl sg13_lv_pmos w=4u l=0.5u
Cwp outp 0 10f
Cwn outn 0 10f
* threshold from the vcm pin (no DC load on vcm)
Etp vtps 0 vcm 0 1
Etn vtns 0 vcm 0 1
Vtp vtps2 vtps 20m
Vtn vtns vtns2 20m
Rtp vtps2 vthp 10k
Rtn vtns2 vthn 10k
Xc outp outn vthp vthn ckc dout vddd 0 cmp
Xl dl dout vddd 0 sg13g2_buf_1
* the SR latch in cmp is bistable: without a hint Newton fails and ngspice falls back on a
* transient op, which leaves the summing nodes unsettled (found at ss)
.nodeset v(xc.q)=0 v(xc.qb)={vddd} v(xc.qd)={vddd} v(dout)=0 v(dl)=0
.nodeset v(sump)=0.7 v(sumn)=0.7 v(outp)=0.7 v(outn)=0.7 v(vcm)=0.7
.ac dec 40 1k 2G
.control
op
let i_bbamp_ua = -1e6*i(vdd)
let i_ibl_ua = -1e6*i(vdl)
let vcm_v = v(vcm)
let vout_cm_v = (v(outp)+v(outn))/2
let vsum_cm_v = (v(sump)+v(sumn))/2
print i_bbamp_ua i_ibl_ua vcm_v vout_cm_v vsum_cm_v
run
let g = db(v(outp)-v(outn))
meas ac gain_db find g at=5e6
meas ac gmax max g
let g3 = gmax - 3
meas ac f_lo when g=g3 rise=1
meas ac f_hi when g=g3 fall=1
let hp_khz = f_lo/1e3
let bw_mhz = f_hi/1e6
print gain_db hp_khz bw_mhz
.endc
.end
