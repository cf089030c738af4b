cmp_time: comparator decision time with 1 mV overdrive, and its power at 225 MHz
.param vcmb=0.7 tslot=4.4444n
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 {vcmb}
* ibc: 10 uA from the reference, here a bench source on a supply of its own
Vbias vbias 0 {vdd}
Ibc vbias ibc 10u
* threshold: vthp - vthn = 0
Vtp vtps vcm 0
Vtn vcm vtns 0
Rtp vtps vthp 10k
Rtn vtns vthn 10k
* signal: -1 mV in even slots, +1 mV in odd slots, changed at the start of each slot as the
* amplifier's dump changes it in the chip. The first stage integrates for about a nanosecond
* after ckc rises, so the input must not move then; the gates' 10 kohm x 100 fF networks have
* 2 time constants before ckc rises, which leaves 0.76 mV of the 1 mV overdrive: a harder case.
Vsp sps vcm PULSE(0.5m -0.5m {0.1n} 50p 50p {tslot-50p} {2*tslot})
Vsn vcm sns PULSE(0.5m -0.5m {0.1n} 50p 50p {tslot-50p} {2*tslot})
Rsp sps inp 1k
Rsn sns inn 1k
* comparator clock: high in the second half of each slot
Vck cks 0 PULSE(0 {vddd} {tslot/2} 50p 50p {tslot/2-50p} {tslot})
Rck cks ckc 50
Xc inp inn vthp vthn ckc ibc dout vdd 0 cmp
Xl dl dout vddd 0 sg13g2_buf_1
.ic v(xc.q)=0 v(xc.qb)={vddd} v(dout)=0
.save v(ckc) v(dout) v(vddd) i(vdd)
.tran 5p 24n
.control
run
let vdd_v = v(vddd)[0]
let half = vdd_v/2
meas tran tc2 when v(ckc)=$&half rise=2
meas tran tc3 when v(ckc)=$&half rise=3
meas tran tc4 when v(ckc)=$&half rise=4
meas tran tc5 when v(ckc)=$&half rise=5
meas tran td2 when v(dout)=$&half rise=1 td=5n
meas tran td3 when v(dout)=$&half fall=1 td=9n
meas tran td4 when v(dout)=$&half rise=1 td=14n
meas tran td5 when v(dout)=$&half fall=1 td=18n
let t_r1 = td2 - tc2
let t_f1 = td3 - tc3
let t_r2 = td4 - tc4
let t_f2 = td5 - tc5
compose tv values $&t_r1 $&t_f1 $&t_r2 $&t_f2
let t_dec_ns = 1e9*vecmax(tv)
meas tran iavg avg i(vdd) from=$&tc2 to=$&tc5
let p_cmp_uw = -1e6*iavg*vdd_v
let i_cmp_ua = -1e6*iavg
print t_dec_ns
print p_cmp_uw
print i_cmp_ua
.endc
.end
