cmp_first: the first decisions after an idle from power-down, cmp on gmref's ibc, sequenced by seq
.param t_en=5n vin=0 stale=0 tslot={8/1.8g} tlo={1/900meg}
.include ../spice/seq_cosim.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd})
Ren ens en 50

* clk8 and lo/lob as clkgen starts them from en, through 50 ohm with 50 ps edges
Vc8 c8s 0 pulse(0 {vddd} {t_en+0.2n} 50p 50p {tslot/2-50p} {tslot})
Rc8 c8s clk8 50
Cl_clk8 clk8 0 5f
Vlo los 0 pulse(0 {vddd} {t_en+0.3n} 50p 50p {tlo/2-60p} {tlo})
Vlob lobs 0 pulse(0 {vddd} {t_en+0.3n+tlo/2} 50p 50p {tlo/2-60p} {tlo})
Rlo los lo 50
Rlob lobs lob 50
Clo lo 0 15f
Clob lob 0 15f

* ckc high in the second half of each slot once seq raises cen, as clkgen gates it
Vck cks 0 pulse(0 {vddd} {t_en+0.2n+tslot/2} 50p 50p {tslot/2-50p} {tslot})
Rck cks ckp 50
Xckg ckc ckp cen vddd 0 sg13g2_and2_1
Cw_ckc ckc 0 4f

Xseq clk8 en dout frst arst cen valid det vddd 0 seq
Cw_frst frst 0 8f
Xref lo lob en ibl iba ibc vdd 0 gmref

* ibl into lnta's PMOS diode; 1 Gohm keeps the powered-down node from floating
Vml vml 0 {vdd}
XDl iblm iblm vml vml sg13_lv_pmos w=4u l=0.5u ng=2
Vil iblm ibl 0
Rl ibl vml 1G

* bbamp on a quiet CH2: its outputs' common mode and vcm, from power-down on
Vq4 vq4 0 0.4
Rsp vq4 tp 1k
Rsn vq4 tn 1k
XCp tp sump cap_cmim w=8.11u l=8.11u
XCn tn sumn cap_cmim w=8.11u l=8.11u
Xamp sump sumn outp outn vcm iba arst en vdd 0 bbamp
Cw_outp outp 0 4f
Cw_outn outn 0 4f
Cl_vcm vcm 0 20f

* comparator input: bbamp's output common mode +- vin/2 from 100 ohm. In power-down the
* outputs sit near vdd, which charges the signal tail's node, and the bench keeps that.
Bip ips 0 v = 0.5*(v(outp) + v(outn)) + {0.5*vin}
Rip ips inp 100
Bin ins 0 v = 0.5*(v(outp) + v(outn)) - {0.5*vin}
Rin ins inn 100

* threshold: vcm +- 20 mV through 10 kohm, as rx_front gives it
Ethp thps thpo vcm 0 1
Vthp thpo 0 20m
Rthp thps vthp 10k
Ethn thns thno vcm 0 1
Vthn thno 0 -20m
Rthn thns vthn 10k

Xcmp inp inn vthp vthn ckc ibc dout vdd 0 cmp
Cw_dout dout 0 3f
Cl_dout dout 0 5f

* the output latch as an earlier active period left it: stale = 1 is a fired decision
.ic v(xcmp.q)={stale*vddd} v(xcmp.qb)={(1-stale)*vddd}

.csparam vin_c={vin}
.save v(vddd) v(ckc) v(valid) v(dout) v(det) v(xcmp.tsig) v(xcmp.tthr)
.tran 10p 133n

.control
run
let half = 0.5*v(vddd)[0]
let fire = vin_c gt 0.04

* decision k is what dout holds when ckc rises for decision k + 1, where det reads it
meas tran tck1 when v(ckc)=$&half rise=1
meas tran tck2 when v(ckc)=$&half rise=2
meas tran tck3 when v(ckc)=$&half rise=3
meas tran tck4 when v(ckc)=$&half rise=4
meas tran tck5 when v(ckc)=$&half rise=5
meas tran tsig_first find v(xcmp.tsig) at=$&tck1
meas tran tthr_first find v(xcmp.tthr) at=$&tck1
meas tran d1 find v(dout) at=$&tck2
meas tran d2 find v(dout) at=$&tck3
meas tran d3 find v(dout) at=$&tck4
meas tran d4 find v(dout) at=$&tck5
meas tran m1 find v(valid) at=$&tck2
meas tran m2 find v(valid) at=$&tck3
meas tran m3 find v(valid) at=$&tck4
meas tran m4 find v(valid) at=$&tck5
meas tran det_end find v(det) at=133n

* wrong reads: the first decision, those that valid marks, and det at the end
let w1 = (d1 gt half) ne fire
let w2 = (d2 gt half) ne fire
let w3 = (d3 gt half) ne fire
let w4 = (d4 gt half) ne fire
let first_wrong = w1
let marked = (m1 gt half) + (m2 gt half) + (m3 gt half) + (m4 gt half)
let marked_wrong = (m1 gt half)*w1 + (m2 gt half)*w2 + (m3 gt half)*w3 + (m4 gt half)*w4
let det_wrong = (det_end gt half) ne fire
let t_first_ns = 1e9*tck1
let tsig_first_v = tsig_first
let tthr_first_v = tthr_first
print first_wrong marked marked_wrong det_wrong t_first_ns tsig_first_v tthr_first_v
.endc
.end
