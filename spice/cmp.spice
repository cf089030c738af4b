* cmp: StrongARM comparator with two input pairs into one latch, and an SR latch.
* dout goes high when (inp - inn) > (vthp - vthn): inp and vthn discharge the same side (xa),
* inn and vthp the other (xb); both pairs at vcm (about 0.7 V) common mode, equal sizes, so the
* threshold pair weighs exactly as the signal pair. Evaluates while ckc is high, precharges
* (all four internal nodes to vdd) while ckc is low; the NAND SR latch holds the decision for
* the whole slot, so dout changes only just after ckc rises. oa/ob are buffered first.
* Offset: each pair W L = 14 x 0.35 um2, sigma(dVt) = sqrt(2) 3.9 mV um / sqrt(4.9 um2) = 2.5 mV,
* 3.5 mV for the two pairs. The latch's and precharge's own mismatch reaches the input divided by
* the integration gain (about gm/Id x Vtn of the input devices while xa/xb fall): the first cut
* (3 um tail at full gate drive, 4/0.9 inputs at Vov about 0.35 V, 1/0.13 latch NMOS) had a gain
* near 1 and 15 mV of offset sigma from the latch NMOS alone (found with per-group mm_ok runs).
* Now a weak tail keeps the wide inputs near moderate inversion (gain about 4) and the latch NMOS
* are 2/0.5: about 4.5 mV sigma in all over 14 samples (inputs about 3.1, the rest about 2).
.subckt cmp inp inn vthp vthn ckc dout vdd vss

* ---- clocked tail and the two input pairs (one device a side, separate instances) ----
XMt tl ckc vss vss sg13_lv_nmos w=0.8u l=0.5u      ; tail: weak on purpose, about 40 uA peak: the inputs stay at
*                                                    low Vov (high gm/Id), so the latch's offset is divided by ~4
XM1 xa gp tl vss sg13_lv_nmos w=14u l=0.35u ng=2   ; signal pair: 4.9 um2 for 2.5 mV a pair; wide and short for
*                                                    gm/Id; two fingers share the drain (less xa/xb charge, power)
XM2 xb gn tl vss sg13_lv_nmos w=14u l=0.35u ng=2
XM3 xb vthp tl vss sg13_lv_nmos w=14u l=0.35u ng=2  ; threshold pair, crossed: vthp on inn's side
XM4 xa vthn tl vss sg13_lv_nmos w=14u l=0.35u ng=2

* ---- input networks: the tail's fall at each evaluation kicks every gate down through Cgs
* (about 10 fC). On a bare 10 kohm threshold node that starved the threshold pair (found in
* cmp_time), and unequal source resistances shift the pairs' common modes apart (the kicks'
* ripple averages differently), which weighs one pair above the other. So all four gates get
* the same network: 10 kohm (rhigh here for inp/inn; the chip's own threshold feed for
* vthp/vthn) and 100 fF to vss. 1.1 ns: 145 MHz, nothing at the 5 MHz IF.
XRgp inp gp vss rhigh w=1u l=6.8u        ; 4x the first cut's area: the kicks' mean current
*                                                    (about 2 uA) times the pair's R mismatch is an offset
XRgn inn gn vss rhigh w=1u l=6.8u
XCgp gp vss cap_cmim w=8.1u l=8.1u
XCgn gn vss cap_cmim w=8.1u l=8.1u
XCtp vthp vss cap_cmim w=8.1u l=8.1u
XCtn vthn vss cap_cmim w=8.1u l=8.1u

* ---- cross-coupled latch ----
XN5 oa ob xa vss sg13_lv_nmos w=2u l=0.5u         ; 1 um2: 3.9 mV a device, about 1.5 mV at the input
XN6 ob oa xb vss sg13_lv_nmos w=2u l=0.5u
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
