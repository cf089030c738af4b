bbamp_ac: closed-loop gain, high-pass corner and bandwidth of bbamp on CH2, its bias current
.include gmref_bias.inc
Vdd vdd 0 {vdd}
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
Xd sump sumn outp outn vcm iba arst en vdd 0 bbamp
Iba 0 iba dc 10u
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
Ibc 0 ibc dc 10u
Xl dl dout vddd 0 sg13g2_buf_1
* the SR latch in cmp is bistable: without a hint Newton fails and ngspice falls back on a
* transient op, which leaves the summing nodes unsettled (found at ss)
.nodeset v(xc.q)=0 v(xc.qb)={vddd} v(xc.qd)={vddd} v(dout)=0 v(dl)=0
.nodeset v(sump)=0.8 v(sumn)=0.8 v(outp)=0.8 v(outn)=0.8 v(vcm)=0.8
* bias hints: without them Newton failed at ss and the transient op left the summing nodes at
* CH2's top-plate level, which starved the tail
.nodeset v(iba)=0.5 v(xd.pbl)=0.55 v(xd.hpg)=0.45 v(xd.tail)=0.4 v(xd.d1)=0.6 v(xd.d2)=0.6
+ v(xd.cmx)=0.6 v(xd.cmy)=0.6 v(xd.vs)=0.4
.ac dec 40 1k 2G
.control
* reference currents at this corner (gmref's own supply over whole LO periods)
let gr_iba = 0
tran 20p 60n
meas tran gr_ibl avg i(vgr_l) from=48.889n to=60n
meas tran gr_iba avg i(vgr_a) from=48.889n to=60n
meas tran gr_ibc avg i(vgr_c) from=48.889n to=60n
meas tran gr_idd avg i(vgr_dd) from=48.889n to=60n
* power the reference's copy off: with no DC path of its own it has no operating point,
* and bbamp_ac's failed on it at ss with bcs passives
alter @vgr_dd[dc] = 0
alter @vgr_dl[dc] = 0
if gr_iba < 1u
  echo "gmref gave no bias current: no figures"
  quit 1
end
let ibl_ua = 1e6*gr_ibl
let iba_ua = 1e6*gr_iba
let ibc_ua = 1e6*gr_ibc
let i_ref_ua = -1e6*gr_idd
print ibl_ua iba_ua ibc_ua i_ref_ua
alter @iba[dc] = gr_iba
alter @ibc[dc] = gr_ibc

op
let i_bbamp_ua = -1e6*i(vdd)
let vcm_v = v(vcm)
let vout_cm_v = (v(outp)+v(outn))/2
let vsum_cm_v = (v(sump)+v(sumn))/2
print i_bbamp_ua vcm_v vout_cm_v vsum_cm_v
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
