csf_leak: lnta + csf from the L-match with the -60 dBm 905 MHz carrier: V1 and V2 gain at the 5 MHz IF, the leak of the commutated node, switch Ron (DR-1, DR-8)
* The bench's clocks follow the phase contract: lo/lob 900 MHz from t0 (slot edges on lo's
* rising edges), slots of 4 lo periods; even slots: ia whole slot, db first half, rb second
* half; odd slots the same with a and b exchanged. 40 ps edges, 30 ohm source resistance,
* 75 ps between phases of one capacitor at mid-swing; lo and lob meet at mid-swing (a 10 ps
* gap at the switches' 0.75 V turn-on). pd high from t = 0 to 3 ns, frst to 30 ns.
* sump/sumn: a 0.7 V source through 100 ohm stands for bbamp's virtual ground. lnta's ibl is a
* bench sink set to gmref's output at this corner, from a short transient of gmref in this deck.
.include lmatch.inc
.include gmref_bias.inc

.param tlo = {1/900e6}
.param tsl = {4/900e6}
.param t0 = 5n
.param tr = 40p

Vdd vdd 0 {vdd}
Ven en 0 {vddd}

* carrier: EMF 2 x 316.2 uV (incident -60 dBm) from 50 ohm
Vsrc src 0 dc 0 sin(0 {2*316.2u} 905meg)
Rsrc src port 50
Xm port rfin lmatch

* lnta biased as gmref biases it at this corner (set in the control block)
Ibl ibl 0 dc 10u
Xl rfin inc ibl en frst vdd 0 lnta
Xc inc lo lob ia ib da db ra rb frst pd sump sumn vdd 0 csf

* bbamp's summing nodes held at 0.7 V
Vsum vsum 0 0.7
Rsump vsum sump 100
Rsumn vsum sumn 100

* --- clocks and controls (0..vddd, through 30 ohm) ---
Vlo lo_s 0 pulse(0 {vddd} {t0} {tr} {tr} {tlo/2-tr} {tlo})
Vlob lob_s 0 pulse(0 {vddd} {t0+tlo/2} {tr} {tr} {tlo/2-tr} {tlo})
Via ia_s 0 pulse(0 {vddd} {t0+17.5p} {tr} {tr} {tsl-115p} {2*tsl})
Vib ib_s 0 pulse(0 {vddd} {t0+tsl+17.5p} {tr} {tr} {tsl-115p} {2*tsl})
Vdb db_s 0 pulse(0 {vddd} {t0+17.5p} {tr} {tr} {tsl/2-115p} {2*tsl})
Vrb rb_s 0 pulse(0 {vddd} {t0+tsl/2+17.5p} {tr} {tr} {tsl/2-115p} {2*tsl})
Vda da_s 0 pulse(0 {vddd} {t0+tsl+17.5p} {tr} {tr} {tsl/2-115p} {2*tsl})
Vra ra_s 0 pulse(0 {vddd} {t0+1.5*tsl+17.5p} {tr} {tr} {tsl/2-115p} {2*tsl})
Vpd pd_s 0 pulse({vddd} 0 3n {tr} {tr} 1 2)
Vfrst frst_s 0 pulse(0 {vddd} 0 {tr} {tr} 30n 1)
Rlo lo_s lo 30
Rlob lob_s lob 30
Ria ia_s ia 30
Rib ib_s ib 30
Rda da_s da 30
Rdb db_s db 30
Rra ra_s ra 30
Rrb rb_s rb 30
Rpd pd_s pd 30
Rfrst frst_s frst 30

* --- leak of the commutated node: 1 A AC into it at t = 0 (lo, lob, frst low; pd high) ---
Iac 0 inc dc 0 ac 1

* --- switch Ron at the filter's common mode (the op's lnta output), 1 mV across ---
* same sizes as csf's lo/lob switch (3 um) and its rotation (ia/ib) switch (4 um)
Ecm ncm 0 inc 0 1
Vg_on gon 0 {vddd}
Vrlo dlo ncm 1m
XRlo dlo gon ncm 0 sg13_lv_nmos w=3u l=0.13u ng=2
Vrro dro ncm 1m
XRro dro gon ncm 0 sg13_lv_nmos w=4u l=0.13u ng=2

.save v(xc.ch1p) v(xc.ch1n) v(xc.v2p) v(xc.v2n) v(inc) i(vrlo) i(vrro) i(vgr_l)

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
alter @ibl[dc] = gr_ibl

op
let vcm_dc = v(inc)
let ron_lo_ohm = -1e-3/i(vrlo)
let ron_rot_ohm = -1e-3/i(vrro)
print vcm_dc ron_lo_ohm ron_rot_ohm
ac lin 1 900meg 900meg
let ynode = 1/v(inc)
let cp_ff = 1e15*imag(ynode)/(2*pi*900e6)
let gnode_us = 1e6*real(ynode)
let gp_us = 2*900e6*cp_ff*1e-15*1e6
print cp_ff gp_us gnode_us
tran 5p 400n 0 20p
let v1 = v(xc.ch1p)-v(xc.ch1n)
let v2 = v(xc.v2p)-v(xc.v2n)
let c1 = v1*cos(2*pi*5e6*time)
let s1 = v1*sin(2*pi*5e6*time)
let c2 = v2*cos(2*pi*5e6*time)
let s2 = v2*sin(2*pi*5e6*time)
meas tran ic1 integ c1 from=200n to=400n
meas tran is1 integ s1 from=200n to=400n
meas tran ic2 integ c2 from=200n to=400n
meas tran is2 integ s2 from=200n to=400n
meas tran vcm_tran avg v(inc) from=200n to=400n
let a1 = sqrt(ic1^2+is1^2)/100n
let a2 = sqrt(ic2^2+is2^2)/100n
let gain_v1_db = 20*log10(a1/316.2u)
let gain_v2_db = 20*log10(a2/316.2u)
print gain_v1_db gain_v2_db
.endc
.end
