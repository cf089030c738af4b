* cmp: StrongARM comparator with two input pairs into one latch, and an SR latch.
* dout goes high when (inp - inn) > (vthp - vthn): inp and vthn discharge the same side (xa),
* inn and vthp the other (xb); both pairs at vcm (about 0.7 V) common mode, equal sizes, so the
* threshold pair weighs exactly as the signal pair. Evaluates while ckc is high, precharges
* (all four internal nodes to vdd) while ckc is low; the NAND SR latch holds the decision for
* the whole slot, so dout changes only just after ckc rises. oa/ob are buffered first.
* Offset: each pair W L = 4 x 0.9 um2, sigma(dVt) = sqrt(2) 3.9 mV um / sqrt(3.6 um2) = 2.9 mV.
.subckt cmp inp inn vthp vthn ckc dout vdd vss

* ---- clocked tail and the two input pairs (one device a side, separate instances) ----
XMt tl ckc vss vss sg13_lv_nmos w=3u l=0.13u        ; tail: strong, so the pairs' sources fall fast
XM1 xa gp tl vss sg13_lv_nmos w=4u l=0.9u          ; signal pair
XM2 xb gn tl vss sg13_lv_nmos w=4u l=0.9u
XM3 xb vthp tl vss sg13_lv_nmos w=4u l=0.9u         ; threshold pair, crossed: vthp on inn's side
XM4 xa vthn tl vss sg13_lv_nmos w=4u l=0.9u

* ---- input networks: the tail's fall at each evaluation kicks every gate down through Cgs
* (about 10 fC). On a bare 10 kohm threshold node that starved the threshold pair (found in
* cmp_time), and unequal source resistances shift the pairs' common modes apart (the kicks'
* ripple averages differently), which weighs one pair above the other. So all four gates get
* the same network: 10 kohm (rhigh here for inp/inn; the chip's own threshold feed for
* vthp/vthn) and 100 fF to vss. 1.1 ns: 145 MHz, nothing at the 5 MHz IF.
XRgp inp gp vss rhigh w=0.5u l=3.4u
XRgn inn gn vss rhigh w=0.5u l=3.4u
XCgp gp vss cap_cmim w=8.1u l=8.1u
XCgn gn vss cap_cmim w=8.1u l=8.1u
XCtp vthp vss cap_cmim w=8.1u l=8.1u
XCtn vthn vss cap_cmim w=8.1u l=8.1u

* ---- cross-coupled latch ----
XN5 oa ob xa vss sg13_lv_nmos w=1u l=0.13u
XN6 ob oa xb vss sg13_lv_nmos w=1u l=0.13u
XP5 oa ob vdd vdd sg13_lv_pmos w=1u l=0.13u
XP6 ob oa vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- precharge (ckc low) ----
XP7 oa ckc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XP8 ob ckc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XP9 xa ckc vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; xa/xb precharged too: no memory between slots
XP10 xb ckc vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* ---- buffers: oa/ob see two equal static inverter inputs, never the SR latch, whose state
* would load one side more than the other (the Miller effect of a gate whose output is free to
* move): that gave over 10 mV of hysteresis in cmp_time's first run ----
XB1 sa oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB2 sa oa vss vss sg13_lv_nmos w=0.3u l=0.13u
XB3 sb ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB4 sb ob vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- SR latch (NOR, active-high: sa = not oa sets q, sb = not ob resets; both low in precharge) ----
XQ1 q1 sb vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ2 q qb q1 vdd sg13_lv_pmos w=1u l=0.13u
XQ3 q sb vss vss sg13_lv_nmos w=0.4u l=0.13u
XQ4 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u
XQ5 q2 sa vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ6 qb q q2 vdd sg13_lv_pmos w=1u l=0.13u
XQ7 qb sa vss vss sg13_lv_nmos w=0.4u l=0.13u
XQ8 qb q vss vss sg13_lv_nmos w=0.4u l=0.13u
* output inverter on qb (dout = q) and a matching dummy inverter on q: equal latch loads
XO1 dout qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XO2 dout qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XO3 qd q vdd vdd sg13_lv_pmos w=1u l=0.13u
XO4 qd q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends cmp
