amp_stb: bbamp loop gain by Tian's method, differential (three CH2 states) and common mode
* Tian's probe: each copy is bbcore, whose output stage (oqp/oqn) drives the loop's side
* (outp/outn) through a 0 V source (Vstb*) here, and a 0 A source (Istb*) can inject into the
* output stage's side; both are excited with alter. Run 1 injects voltage, run 2 current, antisymmetrically for the
* differential loop and symmetrically for the common-mode loop. With x the output stage's
* node and i the current from it into the pin through the probe:
*   T = (2 (A D - B C) - A + D) / (2 (B C - A D) + A - D + 1),
*   A = v(x), B = i in run 1; C = v(x), D = i in run 2.
* Six copies of the amplifier, each with its own bench iba set to gmref's output at this corner
* (a short transient of gmref in this deck, before the operating point), CH2 (100 fF) on each summing node and
* the comparator (precharging) plus 10 fF of wire on each output:
*   1 float: CH2's top plate floating (the reset half slot; 3 fF of switch junctions), DM
*   2 cr:    CH2's top plate on a 100 fF rotating capacitor through 1 kohm (the dump), DM
*   3 gnd:   CH2's top plate held at 0.4 V through 1 kohm (the switch), DM
*   4-6:     the same three, common mode
* Floating plates keep their DC through 10 Gohm (leakage stand-in).
.include gmref_bias.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Varst arst 0 0
Vckc ckc 0 0
Vq4 vq4 0 0.4
* ---- copy K: float DM ----
XD1 sump1 sumn1 oqp1 oqn1 outp1 outn1 vcm1 iba1 arst en vdd 0 bbcore
Vstbp1 oqp1 outp1 dc 0
Istbp1 0 oqp1 dc 0
Vstbn1 oqn1 outn1 dc 0
Istbn1 0 oqn1 dc 0
Iba1 0 iba1 dc 10u
XCp1 tp1 sump1 cap_cmim w=8.11u l=8.11u
XCn1 tn1 sumn1 cap_cmim w=8.11u l=8.11u
Cjp1 tp1 0 3f
Cjn1 tn1 0 3f
Rlp1 tp1 vq4 10G
Rln1 tn1 vq4 10G
Cwp1 outp1 0 10f
Cwn1 outn1 0 10f
Etp1 vtps1 0 vcm1 0 1
Etn1 vtns1 0 vcm1 0 1
Vtp1 vtps1 vtq1 -20m
Vtn1 vtns1 vtr1 20m
Rtp1 vtq1 vthp1 10k
Rtn1 vtr1 vthn1 10k
XC1 outp1 outn1 vthp1 vthn1 ckc ibc1 dout1 vddd 0 cmp
Ibc1 0 ibc1 dc 10u
XL1 dl1 dout1 vddd 0 sg13g2_buf_1
.nodeset v(xc1.q)=0 v(xc1.qb)={vddd} v(xc1.qd)={vddd} v(dout1)=0 v(dl1)=0
.nodeset v(sump1)=0.7 v(sumn1)=0.7 v(outp1)=0.7 v(outn1)=0.7
* ---- copy K: cr DM ----
XD2 sump2 sumn2 oqp2 oqn2 outp2 outn2 vcm2 iba2 arst en vdd 0 bbcore
Vstbp2 oqp2 outp2 dc 0
Istbp2 0 oqp2 dc 0
Vstbn2 oqn2 outn2 dc 0
Istbn2 0 oqn2 dc 0
Iba2 0 iba2 dc 10u
XCp2 tp2 sump2 cap_cmim w=8.11u l=8.11u
XCn2 tn2 sumn2 cap_cmim w=8.11u l=8.11u
Rsp2 tp2 crp2 1k
Rsn2 tn2 crn2 1k
XRp2 crp2 0 cap_cmim w=8.11u l=8.11u
XRn2 crn2 0 cap_cmim w=8.11u l=8.11u
Cjp2 tp2 0 3f
Cjn2 tn2 0 3f
Rlp2 tp2 vq4 10G
Rln2 tn2 vq4 10G
Cwp2 outp2 0 10f
Cwn2 outn2 0 10f
Etp2 vtps2 0 vcm2 0 1
Etn2 vtns2 0 vcm2 0 1
Vtp2 vtps2 vtq2 -20m
Vtn2 vtns2 vtr2 20m
Rtp2 vtq2 vthp2 10k
Rtn2 vtr2 vthn2 10k
XC2 outp2 outn2 vthp2 vthn2 ckc ibc2 dout2 vddd 0 cmp
Ibc2 0 ibc2 dc 10u
XL2 dl2 dout2 vddd 0 sg13g2_buf_1
.nodeset v(xc2.q)=0 v(xc2.qb)={vddd} v(xc2.qd)={vddd} v(dout2)=0 v(dl2)=0
.nodeset v(sump2)=0.7 v(sumn2)=0.7 v(outp2)=0.7 v(outn2)=0.7
* ---- copy K: gnd DM ----
XD3 sump3 sumn3 oqp3 oqn3 outp3 outn3 vcm3 iba3 arst en vdd 0 bbcore
Vstbp3 oqp3 outp3 dc 0
Istbp3 0 oqp3 dc 0
Vstbn3 oqn3 outn3 dc 0
Istbn3 0 oqn3 dc 0
Iba3 0 iba3 dc 10u
XCp3 tp3 sump3 cap_cmim w=8.11u l=8.11u
XCn3 tn3 sumn3 cap_cmim w=8.11u l=8.11u
Rsp3 tp3 vq4 1k
Rsn3 tn3 vq4 1k
Cwp3 outp3 0 10f
Cwn3 outn3 0 10f
Etp3 vtps3 0 vcm3 0 1
Etn3 vtns3 0 vcm3 0 1
Vtp3 vtps3 vtq3 -20m
Vtn3 vtns3 vtr3 20m
Rtp3 vtq3 vthp3 10k
Rtn3 vtr3 vthn3 10k
XC3 outp3 outn3 vthp3 vthn3 ckc ibc3 dout3 vddd 0 cmp
Ibc3 0 ibc3 dc 10u
XL3 dl3 dout3 vddd 0 sg13g2_buf_1
.nodeset v(xc3.q)=0 v(xc3.qb)={vddd} v(xc3.qd)={vddd} v(dout3)=0 v(dl3)=0
.nodeset v(sump3)=0.7 v(sumn3)=0.7 v(outp3)=0.7 v(outn3)=0.7
* ---- copy K: float CM ----
XD4 sump4 sumn4 oqp4 oqn4 outp4 outn4 vcm4 iba4 arst en vdd 0 bbcore
Vstbp4 oqp4 outp4 dc 0
Istbp4 0 oqp4 dc 0
Vstbn4 oqn4 outn4 dc 0
Istbn4 0 oqn4 dc 0
Iba4 0 iba4 dc 10u
XCp4 tp4 sump4 cap_cmim w=8.11u l=8.11u
XCn4 tn4 sumn4 cap_cmim w=8.11u l=8.11u
Cjp4 tp4 0 3f
Cjn4 tn4 0 3f
Rlp4 tp4 vq4 10G
Rln4 tn4 vq4 10G
Cwp4 outp4 0 10f
Cwn4 outn4 0 10f
Etp4 vtps4 0 vcm4 0 1
Etn4 vtns4 0 vcm4 0 1
Vtp4 vtps4 vtq4 -20m
Vtn4 vtns4 vtr4 20m
Rtp4 vtq4 vthp4 10k
Rtn4 vtr4 vthn4 10k
XC4 outp4 outn4 vthp4 vthn4 ckc ibc4 dout4 vddd 0 cmp
Ibc4 0 ibc4 dc 10u
XL4 dl4 dout4 vddd 0 sg13g2_buf_1
.nodeset v(xc4.q)=0 v(xc4.qb)={vddd} v(xc4.qd)={vddd} v(dout4)=0 v(dl4)=0
.nodeset v(sump4)=0.7 v(sumn4)=0.7 v(outp4)=0.7 v(outn4)=0.7
* ---- copy K: cr CM ----
XD5 sump5 sumn5 oqp5 oqn5 outp5 outn5 vcm5 iba5 arst en vdd 0 bbcore
Vstbp5 oqp5 outp5 dc 0
Istbp5 0 oqp5 dc 0
Vstbn5 oqn5 outn5 dc 0
Istbn5 0 oqn5 dc 0
Iba5 0 iba5 dc 10u
XCp5 tp5 sump5 cap_cmim w=8.11u l=8.11u
XCn5 tn5 sumn5 cap_cmim w=8.11u l=8.11u
Rsp5 tp5 crp5 1k
Rsn5 tn5 crn5 1k
XRp5 crp5 0 cap_cmim w=8.11u l=8.11u
XRn5 crn5 0 cap_cmim w=8.11u l=8.11u
Cjp5 tp5 0 3f
Cjn5 tn5 0 3f
Rlp5 tp5 vq4 10G
Rln5 tn5 vq4 10G
Cwp5 outp5 0 10f
Cwn5 outn5 0 10f
Etp5 vtps5 0 vcm5 0 1
Etn5 vtns5 0 vcm5 0 1
Vtp5 vtps5 vtq5 -20m
Vtn5 vtns5 vtr5 20m
Rtp5 vtq5 vthp5 10k
Rtn5 vtr5 vthn5 10k
XC5 outp5 outn5 vthp5 vthn5 ckc ibc5 dout5 vddd 0 cmp
Ibc5 0 ibc5 dc 10u
XL5 dl5 dout5 vddd 0 sg13g2_buf_1
.nodeset v(xc5.q)=0 v(xc5.qb)={vddd} v(xc5.qd)={vddd} v(dout5)=0 v(dl5)=0
.nodeset v(sump5)=0.7 v(sumn5)=0.7 v(outp5)=0.7 v(outn5)=0.7
* ---- copy K: gnd CM ----
XD6 sump6 sumn6 oqp6 oqn6 outp6 outn6 vcm6 iba6 arst en vdd 0 bbcore
Vstbp6 oqp6 outp6 dc 0
Istbp6 0 oqp6 dc 0
Vstbn6 oqn6 outn6 dc 0
Istbn6 0 oqn6 dc 0
Iba6 0 iba6 dc 10u
XCp6 tp6 sump6 cap_cmim w=8.11u l=8.11u
XCn6 tn6 sumn6 cap_cmim w=8.11u l=8.11u
Rsp6 tp6 vq4 1k
Rsn6 tn6 vq4 1k
Cwp6 outp6 0 10f
Cwn6 outn6 0 10f
Etp6 vtps6 0 vcm6 0 1
Etn6 vtns6 0 vcm6 0 1
Vtp6 vtps6 vtq6 -20m
Vtn6 vtns6 vtr6 20m
Rtp6 vtq6 vthp6 10k
Rtn6 vtr6 vthn6 10k
XC6 outp6 outn6 vthp6 vthn6 ckc ibc6 dout6 vddd 0 cmp
Ibc6 0 ibc6 dc 10u
XL6 dl6 dout6 vddd 0 sg13g2_buf_1
.nodeset v(xc6.q)=0 v(xc6.qb)={vddd} v(xc6.qd)={vddd} v(dout6)=0 v(dl6)=0
.nodeset v(sump6)=0.7 v(sumn6)=0.7 v(outp6)=0.7 v(outn6)=0.7
* bias hints for Newton (without them ss fell back on a failing transient op)
.nodeset v(iba1)=0.34 v(xd1.pbl)=0.6 v(vcm1)=0.72 v(xd1.d1)=0.62 v(xd1.d2)=0.62 v(xd1.cmx)=0.59 v(xd1.tail)=0.35 v(xd1.hpg)=0.4
.nodeset v(iba2)=0.34 v(xd2.pbl)=0.6 v(vcm2)=0.72 v(xd2.d1)=0.62 v(xd2.d2)=0.62 v(xd2.cmx)=0.59 v(xd2.tail)=0.35 v(xd2.hpg)=0.4
.nodeset v(iba3)=0.34 v(xd3.pbl)=0.6 v(vcm3)=0.72 v(xd3.d1)=0.62 v(xd3.d2)=0.62 v(xd3.cmx)=0.59 v(xd3.tail)=0.35 v(xd3.hpg)=0.4
.nodeset v(iba4)=0.34 v(xd4.pbl)=0.6 v(vcm4)=0.72 v(xd4.d1)=0.62 v(xd4.d2)=0.62 v(xd4.cmx)=0.59 v(xd4.tail)=0.35 v(xd4.hpg)=0.4
.nodeset v(iba5)=0.34 v(xd5.pbl)=0.6 v(vcm5)=0.72 v(xd5.d1)=0.62 v(xd5.d2)=0.62 v(xd5.cmx)=0.59 v(xd5.tail)=0.35 v(xd5.hpg)=0.4
.nodeset v(iba6)=0.34 v(xd6.pbl)=0.6 v(vcm6)=0.72 v(xd6.d1)=0.62 v(xd6.d2)=0.62 v(xd6.cmx)=0.59 v(xd6.tail)=0.35 v(xd6.hpg)=0.4
.control
* reference current at this corner
let gr_iba = 0
tran 20p 60n
meas tran gr_iba avg i(vgr_a) from=48.889n to=60n
if gr_iba < 1u
  echo "gmref gave no bias current: no figures"
  quit 1
end
let iba_ua = 1e6*gr_iba
print iba_ua
alter @iba1[dc] = gr_iba
alter @iba2[dc] = gr_iba
alter @iba3[dc] = gr_iba
alter @iba4[dc] = gr_iba
alter @iba5[dc] = gr_iba
alter @iba6[dc] = gr_iba
meas tran gr_ibc avg i(vgr_c) from=48.889n to=60n
alter @ibc1[dc] = gr_ibc
alter @ibc2[dc] = gr_ibc
alter @ibc3[dc] = gr_ibc
alter @ibc4[dc] = gr_ibc
alter @ibc5[dc] = gr_ibc
alter @ibc6[dc] = gr_ibc

* run 1: voltage injection
alter @vstbp1[acmag]=1
alter @vstbp1[acphase]=180
alter @vstbn1[acmag]=1
alter @vstbn1[acphase]=0
alter @vstbp2[acmag]=1
alter @vstbp2[acphase]=180
alter @vstbn2[acmag]=1
alter @vstbn2[acphase]=0
alter @vstbp3[acmag]=1
alter @vstbp3[acphase]=180
alter @vstbn3[acmag]=1
alter @vstbn3[acphase]=0
alter @vstbp4[acmag]=1
alter @vstbp4[acphase]=180
alter @vstbn4[acmag]=1
alter @vstbn4[acphase]=180
alter @vstbp5[acmag]=1
alter @vstbp5[acphase]=180
alter @vstbn5[acmag]=1
alter @vstbn5[acphase]=180
alter @vstbp6[acmag]=1
alter @vstbp6[acphase]=180
alter @vstbn6[acmag]=1
alter @vstbn6[acphase]=180
ac dec 40 10k 10G
let a1 = v(oqp1)
let b1 = i(vstbp1)
let a2 = v(oqp2)
let b2 = i(vstbp2)
let a3 = v(oqp3)
let b3 = i(vstbp3)
let a4 = v(oqp4)
let b4 = i(vstbp4)
let a5 = v(oqp5)
let b5 = i(vstbp5)
let a6 = v(oqp6)
let b6 = i(vstbp6)
* run 2: current injection
alter @vstbp1[acmag]=0
alter @vstbn1[acmag]=0
alter @istbp1[acmag]=1
alter @istbp1[acphase]=0
alter @istbn1[acmag]=1
alter @istbn1[acphase]=180
alter @vstbp2[acmag]=0
alter @vstbn2[acmag]=0
alter @istbp2[acmag]=1
alter @istbp2[acphase]=0
alter @istbn2[acmag]=1
alter @istbn2[acphase]=180
alter @vstbp3[acmag]=0
alter @vstbn3[acmag]=0
alter @istbp3[acmag]=1
alter @istbp3[acphase]=0
alter @istbn3[acmag]=1
alter @istbn3[acphase]=180
alter @vstbp4[acmag]=0
alter @vstbn4[acmag]=0
alter @istbp4[acmag]=1
alter @istbp4[acphase]=0
alter @istbn4[acmag]=1
alter @istbn4[acphase]=0
alter @vstbp5[acmag]=0
alter @vstbn5[acmag]=0
alter @istbp5[acmag]=1
alter @istbp5[acphase]=0
alter @istbn5[acmag]=1
alter @istbn5[acphase]=0
alter @vstbp6[acmag]=0
alter @vstbn6[acmag]=0
alter @istbp6[acmag]=1
alter @istbp6[acphase]=0
alter @istbn6[acmag]=1
alter @istbn6[acphase]=0
ac dec 40 10k 10G
let c1 = v(oqp1)
let d1 = i(vstbp1)
let t1 = (2*(ac1.a1*d1 - ac1.b1*c1) - ac1.a1 + d1)/(2*(ac1.b1*c1 - ac1.a1*d1) + ac1.a1 - d1 + 1)
let tm1 = mag(t1)
let tp1 = 180/pi*cph(t1)
meas ac fu1 when tm1=1 fall=1
meas ac ph1 find tp1 at=fu1
let pm1 = 180 + ph1
meas ac t0db1 find vdb(t1) at=10e3
let c2 = v(oqp2)
let d2 = i(vstbp2)
let t2 = (2*(ac1.a2*d2 - ac1.b2*c2) - ac1.a2 + d2)/(2*(ac1.b2*c2 - ac1.a2*d2) + ac1.a2 - d2 + 1)
let tm2 = mag(t2)
let tp2 = 180/pi*cph(t2)
meas ac fu2 when tm2=1 fall=1
meas ac ph2 find tp2 at=fu2
let pm2 = 180 + ph2
meas ac t0db2 find vdb(t2) at=10e3
let c3 = v(oqp3)
let d3 = i(vstbp3)
let t3 = (2*(ac1.a3*d3 - ac1.b3*c3) - ac1.a3 + d3)/(2*(ac1.b3*c3 - ac1.a3*d3) + ac1.a3 - d3 + 1)
let tm3 = mag(t3)
let tp3 = 180/pi*cph(t3)
meas ac fu3 when tm3=1 fall=1
meas ac ph3 find tp3 at=fu3
let pm3 = 180 + ph3
meas ac t0db3 find vdb(t3) at=10e3
let c4 = v(oqp4)
let d4 = i(vstbp4)
let t4 = (2*(ac1.a4*d4 - ac1.b4*c4) - ac1.a4 + d4)/(2*(ac1.b4*c4 - ac1.a4*d4) + ac1.a4 - d4 + 1)
let tm4 = mag(t4)
let tp4 = 180/pi*cph(t4)
meas ac fu4 when tm4=1 fall=1
meas ac ph4 find tp4 at=fu4
let pm4 = 180 + ph4
meas ac t0db4 find vdb(t4) at=10e3
let c5 = v(oqp5)
let d5 = i(vstbp5)
let t5 = (2*(ac1.a5*d5 - ac1.b5*c5) - ac1.a5 + d5)/(2*(ac1.b5*c5 - ac1.a5*d5) + ac1.a5 - d5 + 1)
let tm5 = mag(t5)
let tp5 = 180/pi*cph(t5)
meas ac fu5 when tm5=1 fall=1
meas ac ph5 find tp5 at=fu5
let pm5 = 180 + ph5
meas ac t0db5 find vdb(t5) at=10e3
let c6 = v(oqp6)
let d6 = i(vstbp6)
let t6 = (2*(ac1.a6*d6 - ac1.b6*c6) - ac1.a6 + d6)/(2*(ac1.b6*c6 - ac1.a6*d6) + ac1.a6 - d6 + 1)
let tm6 = mag(t6)
let tp6 = 180/pi*cph(t6)
meas ac fu6 when tm6=1 fall=1
meas ac ph6 find tp6 at=fu6
let pm6 = 180 + ph6
meas ac t0db6 find vdb(t6) at=10e3
let pm_float_deg = pm1
let pm_cr_deg = pm2
let pm_gnd_deg = pm3
let ugf_float_mhz = fu1/1e6
let ugf_gnd_mhz = fu3/1e6
compose pmd values $&pm1 $&pm2 $&pm3
compose pmc values $&pm4 $&pm5 $&pm6
let pm_deg = vecmin(pmd)
let pm_cm_deg = vecmin(pmc)
let ugf_cm_mhz = fu4/1e6
print pm_float_deg pm_cr_deg pm_gnd_deg ugf_float_mhz ugf_gnd_mhz ugf_cm_mhz
print pm4 pm5 pm6
print pm_deg
print pm_cm_deg
.endc
.end
