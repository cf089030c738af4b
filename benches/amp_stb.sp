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
* Floating plates keep their DC through 10 Gohm (leakage stand-in). The working point is tracked
* out of reset (arst swept down to 0 V) and handed to Newton as hints.
.include gmref_bias.inc

* bench currents and arst, set in the control block (alterparam, then reset)
.param iba_bench=10u ibc_bench=10u arst_level={vddd}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Varst arst 0 {arst_level}
Vckc ckc 0 0
Vq4 vq4 0 0.4
* ---- copy K: float DM ----
XD1 sump1 sumn1 oqp1 oqn1 outp1 outn1 vcm1 iba1 arst en vdd 0 bbcore
Vstbp1 oqp1 outp1 dc 0
Istbp1 0 oqp1 dc 0
Vstbn1 oqn1 outn1 dc 0
Istbn1 0 oqn1 dc 0
Iba1 0 iba1 dc {iba_bench}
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
Ibc1 0 ibc1 dc {ibc_bench}
XL1 dl1 dout1 vddd 0 sg13g2_buf_1
* ---- copy K: cr DM ----
XD2 sump2 sumn2 oqp2 oqn2 outp2 outn2 vcm2 iba2 arst en vdd 0 bbcore
Vstbp2 oqp2 outp2 dc 0
Istbp2 0 oqp2 dc 0
Vstbn2 oqn2 outn2 dc 0
Istbn2 0 oqn2 dc 0
Iba2 0 iba2 dc {iba_bench}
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
Ibc2 0 ibc2 dc {ibc_bench}
XL2 dl2 dout2 vddd 0 sg13g2_buf_1
* ---- copy K: gnd DM ----
XD3 sump3 sumn3 oqp3 oqn3 outp3 outn3 vcm3 iba3 arst en vdd 0 bbcore
Vstbp3 oqp3 outp3 dc 0
Istbp3 0 oqp3 dc 0
Vstbn3 oqn3 outn3 dc 0
Istbn3 0 oqn3 dc 0
Iba3 0 iba3 dc {iba_bench}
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
Ibc3 0 ibc3 dc {ibc_bench}
XL3 dl3 dout3 vddd 0 sg13g2_buf_1
* ---- copy K: float CM ----
XD4 sump4 sumn4 oqp4 oqn4 outp4 outn4 vcm4 iba4 arst en vdd 0 bbcore
Vstbp4 oqp4 outp4 dc 0
Istbp4 0 oqp4 dc 0
Vstbn4 oqn4 outn4 dc 0
Istbn4 0 oqn4 dc 0
Iba4 0 iba4 dc {iba_bench}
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
Ibc4 0 ibc4 dc {ibc_bench}
XL4 dl4 dout4 vddd 0 sg13g2_buf_1
* ---- copy K: cr CM ----
XD5 sump5 sumn5 oqp5 oqn5 outp5 outn5 vcm5 iba5 arst en vdd 0 bbcore
Vstbp5 oqp5 outp5 dc 0
Istbp5 0 oqp5 dc 0
Vstbn5 oqn5 outn5 dc 0
Istbn5 0 oqn5 dc 0
Iba5 0 iba5 dc {iba_bench}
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
Ibc5 0 ibc5 dc {ibc_bench}
XL5 dl5 dout5 vddd 0 sg13g2_buf_1
* ---- copy K: gnd CM ----
XD6 sump6 sumn6 oqp6 oqn6 outp6 outn6 vcm6 iba6 arst en vdd 0 bbcore
Vstbp6 oqp6 outp6 dc 0
Istbp6 0 oqp6 dc 0
Vstbn6 oqn6 outn6 dc 0
Istbn6 0 oqn6 dc 0
Iba6 0 iba6 dc {iba_bench}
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
Ibc6 0 ibc6 dc {ibc_bench}
XL6 dl6 dout6 vddd 0 sg13g2_buf_1
* working-point hints, one value a node for the six copies (their DC is the same): rough tt
* values here, replaced in the control block by the point tracked out of reset
.param hint_iba=0.33 hint_vcm=0.71 hint_sum=0.72 hint_out=0.72 hint_pbl=0.6 hint_vs=0.35
+ hint_tail=0.4 hint_d=0.65 hint_cmx=0.6 hint_cmy=0.6 hint_hpg=0.45 hint_hm=0.72 hint_ta1=0.2
+ hint_ta2=0.2 hint_c_ibc=0.45 hint_c_tsig=0.5 hint_c_tthr=0.5 hint_c_ws1=0.5 hint_c_ws2=0.5
+ hint_c_fa=1.2 hint_c_fb=1.2 hint_c_gp=0.72 hint_c_gn=0.72 hint_c_ckb=1.2 hint_c_ls=0.5
+ hint_c_oa=0 hint_c_ob=0 hint_c_sn=1.2 hint_c_rn=1.2 hint_c_sa=0 hint_c_sb=0 hint_c_q1=1.2
+ hint_c_q=0 hint_c_qb=1.2 hint_c_q2=1.2 hint_c_qd=1.2 hint_c_dout=0 hint_c_dl=0 hint_c_net1=1.2
.nodeset v(iba1)={hint_iba} v(vcm1)={hint_vcm} v(sump1)={hint_sum} v(sumn1)={hint_sum}
+ v(oqp1)={hint_out} v(oqn1)={hint_out} v(outp1)={hint_out} v(outn1)={hint_out}
+ v(xd1.pbl)={hint_pbl} v(xd1.vs)={hint_vs} v(xd1.tail)={hint_tail} v(xd1.d1)={hint_d}
+ v(xd1.d2)={hint_d} v(xd1.cz1)={hint_d} v(xd1.cz2)={hint_d} v(xd1.cmx)={hint_cmx}
+ v(xd1.cmy)={hint_cmy} v(xd1.hpg)={hint_hpg} v(xd1.hm1)={hint_hm} v(xd1.hm2)={hint_hm}
+ v(xd1.ta1)={hint_ta1} v(xd1.tb1)={hint_ta1} v(xd1.ta2)={hint_ta2} v(xd1.tb2)={hint_ta2}
+ v(ibc1)={hint_c_ibc} v(xc1.tsig)={hint_c_tsig} v(xc1.tthr)={hint_c_tthr} v(xc1.ws1)={hint_c_ws1}
+ v(xc1.ws2)={hint_c_ws2} v(xc1.fa)={hint_c_fa} v(xc1.fb)={hint_c_fb} v(xc1.gp)={hint_c_gp}
+ v(xc1.gn)={hint_c_gn} v(xc1.ckb)={hint_c_ckb} v(xc1.ls)={hint_c_ls} v(xc1.oa)={hint_c_oa}
+ v(xc1.ob)={hint_c_ob} v(xc1.sn)={hint_c_sn} v(xc1.rn)={hint_c_rn} v(xc1.sa)={hint_c_sa}
+ v(xc1.sb)={hint_c_sb} v(xc1.q1)={hint_c_q1} v(xc1.q)={hint_c_q} v(xc1.qb)={hint_c_qb}
+ v(xc1.q2)={hint_c_q2} v(xc1.qd)={hint_c_qd} v(dout1)={hint_c_dout} v(dl1)={hint_c_dl}
+ v(xl1.net1)={hint_c_net1}
.nodeset v(iba2)={hint_iba} v(vcm2)={hint_vcm} v(sump2)={hint_sum} v(sumn2)={hint_sum}
+ v(oqp2)={hint_out} v(oqn2)={hint_out} v(outp2)={hint_out} v(outn2)={hint_out}
+ v(xd2.pbl)={hint_pbl} v(xd2.vs)={hint_vs} v(xd2.tail)={hint_tail} v(xd2.d1)={hint_d}
+ v(xd2.d2)={hint_d} v(xd2.cz1)={hint_d} v(xd2.cz2)={hint_d} v(xd2.cmx)={hint_cmx}
+ v(xd2.cmy)={hint_cmy} v(xd2.hpg)={hint_hpg} v(xd2.hm1)={hint_hm} v(xd2.hm2)={hint_hm}
+ v(xd2.ta1)={hint_ta1} v(xd2.tb1)={hint_ta1} v(xd2.ta2)={hint_ta2} v(xd2.tb2)={hint_ta2}
+ v(ibc2)={hint_c_ibc} v(xc2.tsig)={hint_c_tsig} v(xc2.tthr)={hint_c_tthr} v(xc2.ws1)={hint_c_ws1}
+ v(xc2.ws2)={hint_c_ws2} v(xc2.fa)={hint_c_fa} v(xc2.fb)={hint_c_fb} v(xc2.gp)={hint_c_gp}
+ v(xc2.gn)={hint_c_gn} v(xc2.ckb)={hint_c_ckb} v(xc2.ls)={hint_c_ls} v(xc2.oa)={hint_c_oa}
+ v(xc2.ob)={hint_c_ob} v(xc2.sn)={hint_c_sn} v(xc2.rn)={hint_c_rn} v(xc2.sa)={hint_c_sa}
+ v(xc2.sb)={hint_c_sb} v(xc2.q1)={hint_c_q1} v(xc2.q)={hint_c_q} v(xc2.qb)={hint_c_qb}
+ v(xc2.q2)={hint_c_q2} v(xc2.qd)={hint_c_qd} v(dout2)={hint_c_dout} v(dl2)={hint_c_dl}
+ v(xl2.net1)={hint_c_net1}
.nodeset v(iba3)={hint_iba} v(vcm3)={hint_vcm} v(sump3)={hint_sum} v(sumn3)={hint_sum}
+ v(oqp3)={hint_out} v(oqn3)={hint_out} v(outp3)={hint_out} v(outn3)={hint_out}
+ v(xd3.pbl)={hint_pbl} v(xd3.vs)={hint_vs} v(xd3.tail)={hint_tail} v(xd3.d1)={hint_d}
+ v(xd3.d2)={hint_d} v(xd3.cz1)={hint_d} v(xd3.cz2)={hint_d} v(xd3.cmx)={hint_cmx}
+ v(xd3.cmy)={hint_cmy} v(xd3.hpg)={hint_hpg} v(xd3.hm1)={hint_hm} v(xd3.hm2)={hint_hm}
+ v(xd3.ta1)={hint_ta1} v(xd3.tb1)={hint_ta1} v(xd3.ta2)={hint_ta2} v(xd3.tb2)={hint_ta2}
+ v(ibc3)={hint_c_ibc} v(xc3.tsig)={hint_c_tsig} v(xc3.tthr)={hint_c_tthr} v(xc3.ws1)={hint_c_ws1}
+ v(xc3.ws2)={hint_c_ws2} v(xc3.fa)={hint_c_fa} v(xc3.fb)={hint_c_fb} v(xc3.gp)={hint_c_gp}
+ v(xc3.gn)={hint_c_gn} v(xc3.ckb)={hint_c_ckb} v(xc3.ls)={hint_c_ls} v(xc3.oa)={hint_c_oa}
+ v(xc3.ob)={hint_c_ob} v(xc3.sn)={hint_c_sn} v(xc3.rn)={hint_c_rn} v(xc3.sa)={hint_c_sa}
+ v(xc3.sb)={hint_c_sb} v(xc3.q1)={hint_c_q1} v(xc3.q)={hint_c_q} v(xc3.qb)={hint_c_qb}
+ v(xc3.q2)={hint_c_q2} v(xc3.qd)={hint_c_qd} v(dout3)={hint_c_dout} v(dl3)={hint_c_dl}
+ v(xl3.net1)={hint_c_net1}
.nodeset v(iba4)={hint_iba} v(vcm4)={hint_vcm} v(sump4)={hint_sum} v(sumn4)={hint_sum}
+ v(oqp4)={hint_out} v(oqn4)={hint_out} v(outp4)={hint_out} v(outn4)={hint_out}
+ v(xd4.pbl)={hint_pbl} v(xd4.vs)={hint_vs} v(xd4.tail)={hint_tail} v(xd4.d1)={hint_d}
+ v(xd4.d2)={hint_d} v(xd4.cz1)={hint_d} v(xd4.cz2)={hint_d} v(xd4.cmx)={hint_cmx}
+ v(xd4.cmy)={hint_cmy} v(xd4.hpg)={hint_hpg} v(xd4.hm1)={hint_hm} v(xd4.hm2)={hint_hm}
+ v(xd4.ta1)={hint_ta1} v(xd4.tb1)={hint_ta1} v(xd4.ta2)={hint_ta2} v(xd4.tb2)={hint_ta2}
+ v(ibc4)={hint_c_ibc} v(xc4.tsig)={hint_c_tsig} v(xc4.tthr)={hint_c_tthr} v(xc4.ws1)={hint_c_ws1}
+ v(xc4.ws2)={hint_c_ws2} v(xc4.fa)={hint_c_fa} v(xc4.fb)={hint_c_fb} v(xc4.gp)={hint_c_gp}
+ v(xc4.gn)={hint_c_gn} v(xc4.ckb)={hint_c_ckb} v(xc4.ls)={hint_c_ls} v(xc4.oa)={hint_c_oa}
+ v(xc4.ob)={hint_c_ob} v(xc4.sn)={hint_c_sn} v(xc4.rn)={hint_c_rn} v(xc4.sa)={hint_c_sa}
+ v(xc4.sb)={hint_c_sb} v(xc4.q1)={hint_c_q1} v(xc4.q)={hint_c_q} v(xc4.qb)={hint_c_qb}
+ v(xc4.q2)={hint_c_q2} v(xc4.qd)={hint_c_qd} v(dout4)={hint_c_dout} v(dl4)={hint_c_dl}
+ v(xl4.net1)={hint_c_net1}
.nodeset v(iba5)={hint_iba} v(vcm5)={hint_vcm} v(sump5)={hint_sum} v(sumn5)={hint_sum}
+ v(oqp5)={hint_out} v(oqn5)={hint_out} v(outp5)={hint_out} v(outn5)={hint_out}
+ v(xd5.pbl)={hint_pbl} v(xd5.vs)={hint_vs} v(xd5.tail)={hint_tail} v(xd5.d1)={hint_d}
+ v(xd5.d2)={hint_d} v(xd5.cz1)={hint_d} v(xd5.cz2)={hint_d} v(xd5.cmx)={hint_cmx}
+ v(xd5.cmy)={hint_cmy} v(xd5.hpg)={hint_hpg} v(xd5.hm1)={hint_hm} v(xd5.hm2)={hint_hm}
+ v(xd5.ta1)={hint_ta1} v(xd5.tb1)={hint_ta1} v(xd5.ta2)={hint_ta2} v(xd5.tb2)={hint_ta2}
+ v(ibc5)={hint_c_ibc} v(xc5.tsig)={hint_c_tsig} v(xc5.tthr)={hint_c_tthr} v(xc5.ws1)={hint_c_ws1}
+ v(xc5.ws2)={hint_c_ws2} v(xc5.fa)={hint_c_fa} v(xc5.fb)={hint_c_fb} v(xc5.gp)={hint_c_gp}
+ v(xc5.gn)={hint_c_gn} v(xc5.ckb)={hint_c_ckb} v(xc5.ls)={hint_c_ls} v(xc5.oa)={hint_c_oa}
+ v(xc5.ob)={hint_c_ob} v(xc5.sn)={hint_c_sn} v(xc5.rn)={hint_c_rn} v(xc5.sa)={hint_c_sa}
+ v(xc5.sb)={hint_c_sb} v(xc5.q1)={hint_c_q1} v(xc5.q)={hint_c_q} v(xc5.qb)={hint_c_qb}
+ v(xc5.q2)={hint_c_q2} v(xc5.qd)={hint_c_qd} v(dout5)={hint_c_dout} v(dl5)={hint_c_dl}
+ v(xl5.net1)={hint_c_net1}
.nodeset v(iba6)={hint_iba} v(vcm6)={hint_vcm} v(sump6)={hint_sum} v(sumn6)={hint_sum}
+ v(oqp6)={hint_out} v(oqn6)={hint_out} v(outp6)={hint_out} v(outn6)={hint_out}
+ v(xd6.pbl)={hint_pbl} v(xd6.vs)={hint_vs} v(xd6.tail)={hint_tail} v(xd6.d1)={hint_d}
+ v(xd6.d2)={hint_d} v(xd6.cz1)={hint_d} v(xd6.cz2)={hint_d} v(xd6.cmx)={hint_cmx}
+ v(xd6.cmy)={hint_cmy} v(xd6.hpg)={hint_hpg} v(xd6.hm1)={hint_hm} v(xd6.hm2)={hint_hm}
+ v(xd6.ta1)={hint_ta1} v(xd6.tb1)={hint_ta1} v(xd6.ta2)={hint_ta2} v(xd6.tb2)={hint_ta2}
+ v(ibc6)={hint_c_ibc} v(xc6.tsig)={hint_c_tsig} v(xc6.tthr)={hint_c_tthr} v(xc6.ws1)={hint_c_ws1}
+ v(xc6.ws2)={hint_c_ws2} v(xc6.fa)={hint_c_fa} v(xc6.fb)={hint_c_fb} v(xc6.gp)={hint_c_gp}
+ v(xc6.gn)={hint_c_gn} v(xc6.ckb)={hint_c_ckb} v(xc6.ls)={hint_c_ls} v(xc6.oa)={hint_c_oa}
+ v(xc6.ob)={hint_c_ob} v(xc6.sn)={hint_c_sn} v(xc6.rn)={hint_c_rn} v(xc6.sa)={hint_c_sa}
+ v(xc6.sb)={hint_c_sb} v(xc6.q1)={hint_c_q1} v(xc6.q)={hint_c_q} v(xc6.qb)={hint_c_qb}
+ v(xc6.q2)={hint_c_q2} v(xc6.qd)={hint_c_qd} v(dout6)={hint_c_dout} v(dl6)={hint_c_dl}
+ v(xl6.net1)={hint_c_net1}
.control
* reference currents at this corner, the copies in reset
let gr_iba = 0
let gr_ibc = 0
tran 20p 60n
meas tran gr_iba avg i(vgr_a) from=48.889n to=60n
meas tran gr_ibc avg i(vgr_c) from=48.889n to=60n
if gr_iba < 1u
  echo "gmref gave no bias current: no figures"
  quit 1
end
if gr_ibc < 1u
  echo "gmref gave no comparator bias current: no figures"
  quit 1
end
let iba_ua = 1e6*gr_iba
let ibc_ua = 1e6*gr_ibc
print iba_ua ibc_ua
alterparam iba_bench = $&gr_iba
alterparam ibc_bench = $&gr_ibc
reset

* working point, tracked out of reset
* At ss (-40 C) Newton from rough hints fails on these copies. Gmin stepping ends in a false state
* (summing nodes near 0 V, outputs near 0.5 V, pseudo-resistors and input pair off) whose residual
* is femtoamps, other paths end in NaN, and the transient fallback stops far from DC. In reset,
* arst's gates put each summing node on its output and Newton converges; the sweep of arst down
* to 0 V follows that solution out of reset.
let ok_track = 0
let arst_start = @varst[dc]
dc varst $&arst_start 0 -20m
let last = length(v(sump1)) - 1
let ok_track = abs(v(arst)[last]) lt 1u and v(iba1)[last] gt 0.1 and v(xd1.tail)[last] gt 0.1
if ok_track = 0
  echo "no working point out of reset: no figures"
  quit 1
end

* hints from the tracked point, the same for every copy
* The comparator's bias and latch are among them: with equal inputs its latch rests midway, and
* without those hints Newton failed again.
let h = v(iba1)[last]
alterparam hint_iba = $&h
let h = v(vcm1)[last]
alterparam hint_vcm = $&h
let h = v(sump1)[last]
alterparam hint_sum = $&h
let h = v(oqp1)[last]
alterparam hint_out = $&h
let h = v(xd1.pbl)[last]
alterparam hint_pbl = $&h
let h = v(xd1.vs)[last]
alterparam hint_vs = $&h
let h = v(xd1.tail)[last]
alterparam hint_tail = $&h
let h = v(xd1.d1)[last]
alterparam hint_d = $&h
let h = v(xd1.cmx)[last]
alterparam hint_cmx = $&h
let h = v(xd1.cmy)[last]
alterparam hint_cmy = $&h
let h = v(xd1.hpg)[last]
alterparam hint_hpg = $&h
let h = v(xd1.hm1)[last]
alterparam hint_hm = $&h
let h = v(xd1.ta1)[last]
alterparam hint_ta1 = $&h
let h = v(xd1.ta2)[last]
alterparam hint_ta2 = $&h
let h = v(ibc1)[last]
alterparam hint_c_ibc = $&h
let h = v(xc1.tsig)[last]
alterparam hint_c_tsig = $&h
let h = v(xc1.tthr)[last]
alterparam hint_c_tthr = $&h
let h = v(xc1.ws1)[last]
alterparam hint_c_ws1 = $&h
let h = v(xc1.ws2)[last]
alterparam hint_c_ws2 = $&h
let h = v(xc1.fa)[last]
alterparam hint_c_fa = $&h
let h = v(xc1.fb)[last]
alterparam hint_c_fb = $&h
let h = v(xc1.gp)[last]
alterparam hint_c_gp = $&h
let h = v(xc1.gn)[last]
alterparam hint_c_gn = $&h
let h = v(xc1.ckb)[last]
alterparam hint_c_ckb = $&h
let h = v(xc1.ls)[last]
alterparam hint_c_ls = $&h
let h = v(xc1.oa)[last]
alterparam hint_c_oa = $&h
let h = v(xc1.ob)[last]
alterparam hint_c_ob = $&h
let h = v(xc1.sn)[last]
alterparam hint_c_sn = $&h
let h = v(xc1.rn)[last]
alterparam hint_c_rn = $&h
let h = v(xc1.sa)[last]
alterparam hint_c_sa = $&h
let h = v(xc1.sb)[last]
alterparam hint_c_sb = $&h
let h = v(xc1.q1)[last]
alterparam hint_c_q1 = $&h
let h = v(xc1.q)[last]
alterparam hint_c_q = $&h
let h = v(xc1.qb)[last]
alterparam hint_c_qb = $&h
let h = v(xc1.q2)[last]
alterparam hint_c_q2 = $&h
let h = v(xc1.qd)[last]
alterparam hint_c_qd = $&h
let h = v(dout1)[last]
alterparam hint_c_dout = $&h
let h = v(dl1)[last]
alterparam hint_c_dl = $&h
let h = v(xl1.net1)[last]
alterparam hint_c_net1 = $&h
alterparam arst_level = 0
reset

* working point for the ac runs, Newton from those hints
* each summing node must sit on its output through the pseudo-resistor: a state off DC (a failed
* Newton left to the transient fallback) is refused
op
let worst = 0
foreach k 1 2 3 4 5 6
  let ep = 1
  let ep = abs(v(sump$k)-v(outn$k))
  let en = 1
  let en = abs(v(sumn$k)-v(outp$k))
  if ep > worst
    let worst = ep
  end
  if en > worst
    let worst = en
  end
end
let sum_err_mv = 1e3*worst
let vout_cm_v = (v(outp1)+v(outn1))/2
let tail_v = v(xd1.tail)
let iba_set_ua = 1e6*@iba1[dc]
print sum_err_mv vout_cm_v tail_v iba_set_ua
if sum_err_mv > 2
  echo "summing nodes off their outputs: not a DC working point, no figures"
  quit 1
end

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
