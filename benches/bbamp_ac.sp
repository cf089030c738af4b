bbamp_ac: closed-loop gain, high-pass corner and bandwidth of bbamp on CH2, its bias current
.include gmref_bias.inc

* bench currents and arst, set in the control block (alterparam, then reset)
.param iba_bench=10u ibc_bench=10u arst_level={vddd}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Varst arst 0 {arst_level}
Vckc ckc 0 0

* differential drive on CH2's top plates
Vip vps 0 dc 0.4 ac 0.5
Vin vns 0 dc 0.4 ac 0.5 180
Rsp vps v2p 1k
Rsn vns v2n 1k
XCh2p v2p sump cap_cmim w=8.11u l=8.11u
XCh2n v2n sumn cap_cmim w=8.11u l=8.11u
Xd sump sumn outp outn vcm iba arst en vdd 0 bbamp
Iba 0 iba dc {iba_bench}
Cwp outp 0 10f
Cwn outn 0 10f

* threshold from the vcm pin (no DC load on vcm)
Etp vtps 0 vcm 0 1
Etn vtns 0 vcm 0 1
Vtp vtps2 vtps 20m
Vtn vtns vtns2 20m
Rtp vtps2 vthp 10k
Rtn vtns2 vthn 10k
Xc outp outn vthp vthn ckc ibc dout vddd 0 cmp
Ibc 0 ibc dc {ibc_bench}
Xl dl dout vddd 0 sg13g2_buf_1

* working-point hints: rough tt values here, replaced in the control block by the point tracked
* out of reset
.param hint_iba=0.33 hint_vcm=0.71 hint_sum=0.72 hint_out=0.72 hint_pbl=0.6 hint_vs=0.35
+ hint_tail=0.4 hint_d=0.65 hint_cmx=0.6 hint_cmy=0.6 hint_hpg=0.45 hint_hm=0.72 hint_ta1=0.2
+ hint_ta2=0.2 hint_det=1.2 hint_hold=0.1 hint_dead=0 hint_live=1.2
+ hint_c_ibc=0.45 hint_c_tsig=0.5 hint_c_tthr=0.5 hint_c_ws1=0.5 hint_c_ws2=0.5
+ hint_c_fa=1.2 hint_c_fb=1.2 hint_c_gp=0.72 hint_c_gn=0.72 hint_c_ckb=1.2 hint_c_ls=0.5
+ hint_c_oa=0 hint_c_ob=0 hint_c_sn=1.2 hint_c_rn=1.2 hint_c_sa=0 hint_c_sb=0 hint_c_q1=1.2
+ hint_c_q=0 hint_c_qb=1.2 hint_c_q2=1.2 hint_c_qd=1.2 hint_c_dout=0 hint_c_dl=0 hint_c_net1=1.2
.nodeset v(iba)={hint_iba} v(vcm)={hint_vcm} v(sump)={hint_sum} v(sumn)={hint_sum}
+ v(outp)={hint_out} v(outn)={hint_out}
+ v(xd.xcore.pbl)={hint_pbl} v(xd.xcore.vs)={hint_vs} v(xd.xcore.tail)={hint_tail}
+ v(xd.xcore.d1)={hint_d} v(xd.xcore.d2)={hint_d} v(xd.xcore.cz1)={hint_d} v(xd.xcore.cz2)={hint_d}
+ v(xd.xcore.cmx)={hint_cmx} v(xd.xcore.cmy)={hint_cmy} v(xd.xcore.hpg)={hint_hpg}
+ v(xd.xcore.hm1)={hint_hm} v(xd.xcore.hm2)={hint_hm} v(xd.xcore.ta1)={hint_ta1}
+ v(xd.xcore.tb1)={hint_ta1} v(xd.xcore.ta2)={hint_ta2} v(xd.xcore.tb2)={hint_ta2}
+ v(xd.xcore.det)={hint_det} v(xd.xcore.hold)={hint_hold} v(xd.xcore.dead)={hint_dead}
+ v(xd.xcore.live)={hint_live}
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
meas tran gr_ibl avg i(vgr_l) from=48.889n to=60n
meas tran gr_iba avg i(vgr_a) from=48.889n to=60n
meas tran gr_ibc avg i(vgr_c) from=48.889n to=60n
meas tran gr_idd avg i(vgr_dd) from=48.889n to=60n
if gr_iba < 1u
  echo "gmref gave no bias current: no figures"
  quit 1
end
if gr_ibc < 1u
  echo "gmref gave no comparator bias current: no figures"
  quit 1
end
let ibl_ua = 1e6*gr_ibl
let iba_ua = 1e6*gr_iba
let ibc_ua = 1e6*gr_ibc
let i_ref_ua = -1e6*gr_idd
print ibl_ua iba_ua ibc_ua i_ref_ua
alterparam iba_bench = $&gr_iba
alterparam ibc_bench = $&gr_ibc
reset

* working point, tracked out of reset
* Newton from rough hints failed at ss and ff, and the transient fallback stopped 8 to 13 mV off
* DC. In reset, arst's gates put each summing node on its output and Newton converges; the sweep
* of arst down to 0 V follows that solution out of reset.
let ok_track = 0
let arst_start = @varst[dc]
dc varst $&arst_start 0 -20m
let last = length(v(sump)) - 1
let ok_track = abs(v(arst)[last]) lt 1u and v(iba)[last] gt 0.1 and v(xd.xcore.tail)[last] gt 0.1
if ok_track = 0
  echo "no working point out of reset: no figures"
  quit 1
end

* hints from the tracked point
let h = v(iba)[last]
alterparam hint_iba = $&h
let h = v(vcm)[last]
alterparam hint_vcm = $&h
let h = v(sump)[last]
alterparam hint_sum = $&h
let h = v(outp)[last]
alterparam hint_out = $&h
let h = v(xd.xcore.pbl)[last]
alterparam hint_pbl = $&h
let h = v(xd.xcore.vs)[last]
alterparam hint_vs = $&h
let h = v(xd.xcore.tail)[last]
alterparam hint_tail = $&h
let h = v(xd.xcore.d1)[last]
alterparam hint_d = $&h
let h = v(xd.xcore.cmx)[last]
alterparam hint_cmx = $&h
let h = v(xd.xcore.cmy)[last]
alterparam hint_cmy = $&h
let h = v(xd.xcore.hpg)[last]
alterparam hint_hpg = $&h
let h = v(xd.xcore.hm1)[last]
alterparam hint_hm = $&h
let h = v(xd.xcore.ta1)[last]
alterparam hint_ta1 = $&h
let h = v(xd.xcore.ta2)[last]
alterparam hint_ta2 = $&h
let h = v(xd.xcore.det)[last]
alterparam hint_det = $&h
let h = v(xd.xcore.hold)[last]
alterparam hint_hold = $&h
let h = v(xd.xcore.dead)[last]
alterparam hint_dead = $&h
let h = v(xd.xcore.live)[last]
alterparam hint_live = $&h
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

* working point, Newton from those hints
* each summing node must sit on its output through the pseudo-resistor: a state off DC (a failed
* Newton left to the transient fallback) is refused
op
let err_p = abs(v(sump)-v(outn))
let err_n = abs(v(sumn)-v(outp))
let worst = err_p
if err_n > worst
  let worst = err_n
end
let sum_err_mv = 1e3*worst
let i_bbamp_ua = -1e6*i(vdd)
let vcm_v = v(vcm)
let vout_cm_v = (v(outp)+v(outn))/2
let vsum_cm_v = (v(sump)+v(sumn))/2
let tail_v = v(xd.xcore.tail)
let iba_set_ua = 1e6*@iba[dc]
print sum_err_mv i_bbamp_ua vcm_v vout_cm_v vsum_cm_v tail_v iba_set_ua
if sum_err_mv > 2
  echo "summing nodes off their outputs: not a DC working point, no figures"
  quit 1
end

* closed-loop response
ac dec 40 1k 2G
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
