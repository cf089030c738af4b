offset: amplifier and comparator offset at the comparator input (DR-4)
.param tslot=4.4444n t0=100n rstart=40m rstop=-40m rate=225e3
.param tr={(rstart-rstop)/rate}

* ramp of 1 mV a decision from +40 mV; held at +80 mV, the threshold left some samples' trip
* points up to 6 mV away for the rest of the run

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vens ens 0 PWL(0 0 1n 0 1.05n {vddd})
Ren ens en 50
Vars arss 0 PWL(0 {vddd} 35n {vddd} 35.05n 0)
Rar arss arst 50
Vck cks 0 PULSE(0 {vddd} {tslot/2} 50p 50p {tslot/2-50p} {tslot})
Rck cks ckc 50

* amplifier on CH2, quiet top plates
Vq4 vq4 0 0.4
Rsp vq4 tp 1k
Rsn vq4 tn 1k
XCp tp sump cap_cmim w=8.11u l=8.11u
XCn tn sumn cap_cmim w=8.11u l=8.11u
Xd sump sumn outp outn vcm iba arst en vdd 0 bbamp

* bias at gmref's tt outputs: gmref on 900 MHz clocks costs two and a half times the run time,
* and its mismatch moves the bias currents, not the offset
Vbias vbias 0 {vdd}
Iba vbias iba 10.13u
Ibc vbias ibc 10.12u
Cwp outp 0 10f
Cwn outn 0 10f

* threshold: r/2 on each side of vcm
Vr r 0 PWL(0 {rstart} {t0} {rstart} {t0+tr} {rstop})
Etp vtps 0 vcm 0 1
Etn vtns 0 vcm 0 1
Ehp vthps vtps r 0 0.5
Ehn vtns vthns r 0 0.5
Rtp vthps vthp 10k
Rtn vthns vthn 10k

* comparator
Xc outp outn vthp vthn ckc ibc dout vdd 0 cmp
Xl dl dout vddd 0 sg13g2_buf_1
.ic v(xc.q)=0 v(xc.qb)={vddd} v(dout)=0
.save v(dout) v(r) v(outp) v(outn) v(ckc)
.tran 0.1n {t0+tr}
.control
* the run ends at the first decision that fires (after the reset's 60 ns), where vos_mv is read;
* at 0.9 V dout is past mid-rail at every corner's vddd
stop when time > 60n when v(dout) > 0.9
run
let half = 0.5*vecmax(v(ckc))
meas tran tfire when v(dout)=$&half rise=1 td=60n

* the decision that fired began at the last ckc rise before dout rose
let slot = 4.4444e-9
let tstart = slot*(floor(tfire/slot - 0.5) + 0.5)

* the threshold reaches the gates through 10 kohm and 100 fF, 1 ns behind the ramp
let tgate = tstart - 1e-9
meas tran rgate find v(r) at=$&tgate
meas tran voutp_avg avg v(outp) from=60n to=100n
meas tran voutn_avg avg v(outn) from=60n to=100n
let vout_diff_mv = 1e3*(voutp_avg - voutn_avg)
print vout_diff_mv

* a decision that fires before the ramp leaves rstart has not found the threshold: no figure
let held = v(r)[0] - 1e-6
if rgate > held
  echo "offset: the comparator fired before the ramp began; the offset is above rstart"
else
  let vos_mv = 1e3*rgate
  print vos_mv
end
.endc
.end
