offset: amplifier and comparator offset at the comparator input (DR-4)
* bbamp + cmp as in the chip: each summing node on CH2 = 100 fF whose top plate is held quiet at
* the filter's common mode (0.4 V through 1 kohm); ibl on lnta's PMOS diode stand-in; en rises
* at 1 ns; arst high from the start, released at 35 ns (slot 8), as seq does; ckc from a bench
* pulse at 225 MHz (50 ps edges, 50 ohm). The threshold vthp - vthn = vcm +- r/2 through
* 10 kohm each, r ramped slowly and linearly from +80 mV down from 100 ns at 90 mV/us (0.4 mV
* a decision) to -20 mV. vos_mv = r at the first decision that fires (dout rising), less the ramp over
* the decision's delay.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tslot=4.4444n rate=90e3 t0=100n tr=1.11u
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vddd vddd 0 {vddd}
Vens ens 0 PWL(0 0 1n 0 1.05n {vddd})
Ren ens en 50
Vars arss 0 PWL(0 {vddd} 35n {vddd} 35.05n 0)
Rar arss arst 50
Vck cks 0 PULSE(0 {vddd} {tslot/2} 50p 50p {tslot/2-50p} {tslot})
Rck cks ckc 50
Vq4 vq4 0 0.4
Rsp vq4 tp 1k
Rsn vq4 tn 1k
XCp tp sump cap_cmim w=8.11u l=8.11u
XCn tn sumn cap_cmim w=8.11u l=8.11u
Xd sump sumn outp outn vcm ibl arst en vdd 0 bbamp
XPl ibl ibl vdl vdl sg13_lv_pmos w=4u l=0.5u
Cwp outp 0 10f
Cwn outn 0 10f
* threshold: r/2 on each side of vcm, r = 80 mV until t0, then falling at 'rate'
Vr r 0 PWL(0 80m {t0} 80m {t0+tr} {80m-rate*tr})
Etp vtps 0 vcm 0 1
Etn vtns 0 vcm 0 1
Ehp vthps vtps r 0 0.5
Ehn vtns vthns r 0 0.5
Rtp vthps vthp 10k
Rtn vthns vthn 10k
Xc outp outn vthp vthn ckc dout vdd 0 cmp
Xl dl dout vddd 0 sg13g2_buf_1
.ic v(xc.q)=0 v(xc.qb)={vddd} v(dout)=0
.save v(dout) v(r) v(outp) v(outn) v(ckc)
.tran 0.1n {t0+tr}
.control
run
let half = v(ckc)[length(v(ckc))-1]*0 + 0.5*vecmax(v(ckc))
meas tran tfire when v(dout)=$&half rise=1 td=60n
* the decision that fired began at the last ckc rise before dout rose
meas tran rfire find v(r) at=$&tfire
let vos_mv = 1e3*rfire + 1e3*90e3*0.6e-9
meas tran voutp_avg avg v(outp) from=60n to=100n
meas tran voutn_avg avg v(outn) from=60n to=100n
let vout_diff_mv = 1e3*(voutp_avg - voutn_avg)
print vos_mv
print vout_diff_mv
.endc
.end
