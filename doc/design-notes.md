# Design notes: failures met, their causes and fixes

Each entry names the block, the bench and corner where the failure was seen, its cause, and
what was changed. Open ones say so.

## lnta (transconductor)

1. **Output resistance 75 kohm against a 0.2 Mohm target** (lnta_ac, tt, first cut). With both
   gates at the output through Rf, every stack device had only about 0.2 V of Vds and Rf's feedback
   through the resonant gate added about 6 uS. Partial fixes on that design took it to 38, 60 and
   19 kohm at tt, ss and ff. Fixed by item 6, which takes Rf off the output: 146, 225 and 89 kohm.
   The remaining miss at ff is item 9.
2. **Gain to V2 30.9 dB at 20 uA, 0.66 mS** (csf_leak, tt): the commutated node's Cp, about
   24 fF, leaks more than the first gain plan allowed. Fix: 24 um input devices, about 1 mS.
3. **Header out of saturation at ss -40 C 1.14 V** (lnta_ac, ss): with both gates at Vgs,n the
   PMOS header kept vdd - Vgs,n - Vsg,p, about 0.1 V. Fixed by item 6: the header is gone, the
   PMOS input's source is on vdd, and its gate has a bias of its own. lnta_ac's sat_margin_mv
   (the smallest Vds - Vdsat of Mn, Mnc, Mpc and Mp) is 74, 23 and 70 mV at tt, ss and ff.
4. **PMOS input at the edge of saturation at ff 85 C** (lnta_ac, ff). Fixed by item 6 (Mp's Vds is
   set by its cascode bias, about 0.24 V).
5. **Stack out of saturation at ff 85 C 1.26 V with wcs passives** (operating point at gmref's
   18.0 uA): Mnc -195 mV and Mp -194 mV of Vds - Vdsat, because the cascode gates were an ibl
   copy times a fixed resistor, which grows at that crossing. Fix: each cascode gate is now a
   long, narrow diode (1 um) whose threshold rise with length holds it about 0.2 V above the
   cascode's Vgs at every corner; the crossing's margin is in doc/crossings.md.
6. **Bias loop with two slow poles** (R3-1, RA-1; lnta_loop and startup). The output reached the
   gate through Rf, so the gate's Rf Cc pole and the output's pole (Rout times the filter's
   1.8 pF) sat in one loop: phase margin 17.7, 14.2 and 22.0 degrees, the output ringing at about
   250 ns, lnta_startup 141.1 ns at tt and unsettled at ss. A fast trim loop added around the old
   self-bias (attempt 1) turned the gate's pole into a 50 ns lag that every release kick excited
   (128.9 ns at tt). Fix: each gate is biased through its own 100 kohm Rf from a cascoded replica
   (NMOS at two thirds of Mn and Mnc, PMOS at full size), so the gate's pole is outside any loop;
   the output's common mode is held by a loop whose only slow pole is the output: a PMOS pair
   compares out with a reference and drives a PMOS trim behind the PMOS cascode (8x mirror, about
   0.75 ibl nominal). lnta_loop: 64.9, 62.8 and 66.9 degrees at tt, ss and ff, crossover 7.4 to
   8.6 MHz.
7. **Start-up of the new loop** (startup, tt and ss), in the order met:
   - the cascode gates' 400 fF charged from their ibl sources took 50 ns; they are now parked
     beyond their working values in power-down with their diodes cut, so the diodes' strong side
     carries them;
   - the filter's common mode charged from 0 V at only a few uA, since the cascode limits what the
     trim can add; a boost PMOS into yp, on only while the pair's out side carries over 0.6 of the
     tail, charges it in about 15 ns and is off at the working point (its gate within 0.15 V of
     vdd at ss in rx_carrier);
   - Newton failed at ss -40 C in power-down with the stack, the pair and the trim floating; each
     now has a defined off state;
   - at ss the PMOS replica came up only after the NMOS replica, and gp was 75 mV off when frst
     fell, which held Mp's gm low for the whole run (rx_carrier 46.9 dB); the PMOS replica's sink
     now hangs from vbn, which is parked high, the NMOS replica gets a 400 fF kick from en, and the
     bypasses are 2 to 4 um, sized so that the two gates' release kicks (about +1 and -1 mV) cancel
     in the output current.
   lnta_startup is 54.4, 82.2 and 32.2 ns at tt, ss and ff.
8. **The whole circuit's gain outside its window** (rx_carrier, ss and ff). With Rout raised, ff
   gained 3.6 dB (53.5 dB), and at ss the whole circuit gave 47.8 dB against csf_leak's 32.3 dB to
   V2, about 2.7 dB less than at tt; at ss the commutation switches' slow edges from clkgen make
   the gain depend on the filter's common mode (0.41 V), which csf_leak's bench clocks do not
   show. Fix: the loop's reference is 0.55 of the PMOS replica's gate instead of 0.36 vdd, which
   puts the common mode at 0.33 V at ss and 0.57 V at ff (ss 50.0 dB), and the replicas run at
   1.45 ibl in place of 1.6 to bring ff inside 53 dB (1.5 ibl gave 53.00 dB).
9. **Open: output resistance at ff below 0.1 Mohm** (lnta_ac, ff: 89.2 kohm; the crossings in
   doc/crossings.md). The real part of the NMOS cascode's output admittance at 900 MHz is
   gds_c (g (g + gm_c) + (w C)^2) / ((g + gm_c)^2 + (w C)^2), with g and C the conductance and
   capacitance at Mn's drain (about 59 uS and 40 fF at ff): w C is about 0.4 gm_c, so the cascode
   gives about half its DC output resistance there. Attempts: the cascode gates' decoupling from 50
   to 200 to 400 fF (63, 116, 146 kohm at tt; ff 88 to 94 kohm at 800 fF, not kept for start-up);
   the common mode raised at ff (92.5 kohm); cascodes at L = 0.4 and 0.5 um (worse at ff, through
   the larger Cgs at xn and less Vds for Mp). Lower current at ff would help; the reference's
   current is not bounded yet.

## csf (mixer-filter)

1. **Rotation switches too resistive at ss -40 C** (csf_leak, ss): at 1.5 um, Ron was 18 kohm,
   so CR shared only about 92 % with CH1 in a slot. Fix: ia/ib 4 um, da/db 3 um, ra/rb 2 um.
   The ss gain fell 0.7 dB with it: incomplete sharing had hidden part of GR; full sharing is
   what the filter's equations assume.
2. **lo/lob switch too resistive at ss** (csf_leak, ss): 12 kohm at 2 um. Fix: 3 um, +1.4 dB at
   ss for about 1.3 fF more Cp.
3. **Open, reduced: a P/N step on V2 under mismatch, set by lo against lob** (csf_quiet, tt, 8
   mismatch samples: v2_mv -2.65, +0.79, +1.73, +0.69, +0.29, +1.36, -0.56, +0.09; 0.15 without
   mismatch). The cause was found by rerunning one sample with mismatch kept in one block or one
   group of clkgen's instances at a time, every other draw unchanged. On sample 1 (-2.65 mV),
   clkgen's mismatch alone gave -2.72 mV. With mismatch kept only in the lo and lob chains it
   gave -1.53, only in the flip-flops and the rest -0.38. The rotation phases (+0.13), csf's
   switches (+0.19) and lnta (+0.15) alone left it near its nominal value. csf's capacitors and
   the kit cells were not run alone, but clkgen alone came within 0.07 mV of the whole figure.
   The two chains' mismatch shifts lo against lob. With no mismatch, a 2.4 ps later lo fall
   moved v2_mv by +0.31 mV, a 2.1 ps later lo rise by +0.36 and a 2.4 ps later lob fall by
   -0.44. So V2 moves about -0.13 mV a ps of the lo-fall to lob-rise gap and +0.18 mV a ps of
   the lob-fall to lo-rise gap. These two figures predict samples 1, 3 and 6 within 0.55 mV from
   their gaps at 0.6 V. On sample 1 the gaps were +14.6 and -7.9 ps (7.3 and 2.7 without
   mismatch), so lo and lob overlapped at 0.6 V. In a clkgen-only deck over 18 seeds at tt, the
   gaps at 0.6 V have a sigma of 8.5 and 7.1 ps. The flip-flops, the early small stages and the
   last three stages each add a comparable share, so upsizing alone would need about 25 times
   the area for a fivefold cut. Attempt 1, not kept: a cross-coupled pair between lo3 and lb3
   (1u/1.5u, its NMOS footed on open so that it cannot fight while both nodes are parked high),
   with the last stage at wn 3.0u. The 0.75 V gap was 9.8 and 9.5 ps at tt and clkgen took 475
   uW against 427 uW in that deck (lumped bench loads). It cut sample 3's gap difference from
   13.7 to 4.9 ps, but the lo/lob crossing rose (both gaps at 0.6 V near -2 ps). V2 then moved
   1.74 mV for those 4.9 ps, about 0.36 mV a ps against about 0.15 before. The eight samples
   gave -0.92, +1.01, +2.26, -0.16, +0.71, +1.03, +0.07 and +0.85 mV (0.30 without mismatch).
   The slope grows as the gap at the switches' threshold shrinks. A fix therefore needs both the
   alignment and a wider, defined both-off time at the switches, to be weighed against the 10 ps
   gap target and the gain at ss.
   Attempt 2, kept: clkgen's last stage at wn = wp = 3.5 um (from 2.3 and 4.3 um), so that lo
   and lob cross below mid-rail. The both-off time at 0.6 V rose from about 5 to about 19 ps at
   tt (16.6, 29.0 and 6.6 ps at tt, ss and ff at the shortest, clkgen_phases). The gaps'
   mismatch sigma is unchanged (7.9 and 6.8 ps at 0.6 V over 15 seeds of a clkgen-only deck
   with the switch gates as loads, run by hand), but V2's slope fell from about 0.16 to about
   0.01 to 0.04 mV a ps of the gap difference (a narrower NMOS in XLD without mismatch, and
   sample 1, whose gaps differ by 22 ps). Sample 1 went from -2.65 to -0.06 mV. The spread
   about the nominal value fell from 1.28 to 0.40 mV rms over the eight samples, and the largest
   step from 2.65 to 1.20 mV. Without mismatch the step moved from +0.15, -0.17 and -0.64 mV to
   +0.54, -0.20 and +0.33 at tt, ss and ff. The short both-on time near the crossing was
   probably a P/N leak that hid part of the step, since the gain also rises with the gap
   (clkgen section, item 7). The target of 0.6 mV on every sample is not reached.
   Samples 4 and 6 give +0.86 and +0.96 mV with clkgen's mismatch turned off, so what remains is
   the tt step itself and the core's and lnta's own mismatch. At ff the same eight samples give
   -2.89 to +2.60 mV (1.74 mV rms about the nominal value) against -7.07 to +4.87 (3.85 rms)
   before: the both-off time at 0.6 V there is only 6.6 ps, and the lo duty at ss (47.3 %) leaves
   no room to widen it by sizing. Open: a gap that holds at ff, or less mismatch in the chains.
   Tried and not kept: a last stage at wn 4.0 and wp 3.2 um (24 ps at 0.6 V at tt) moved sample
   1 from its nominal value by -0.24 mV against -0.60, but took the lo duty to 46.7 % at ss.
   Non-overlap feedback from each output into the other chain (cross-coupled NOR2 at the last
   stage, or NAND2 at the one before) gave 60 to 70 ps of gap and 43.5 to 44.3 % duty. XLX1
   and XLX2 at l = 0.2 um moved the step by -0.10, -0.16 and +0.02 mV at tt, ss and ff.
   Doubling the early stages' widths cut the gaps' sigma by only 5 %.

## clkgen (clock generator)

1. **157 uA in power-down** (clkgen_phases, tt): a cross-coupled inverter pair between the lo and
   lob drivers fought while both were parked low. Fix: the pair removed, the drivers' loads
   matched with dummy gates instead.
2. **114 uA in power-down**: a TSPC flip-flop's reset flavour disagreed with its d input in
   reset. Fix: the multiplexer selects are both low in reset, so every flip-flop's forced state
   agrees with its input.
3. **Rotation-phase gaps of 90 to 250 ps**: delayed-rise and pin-feedback NOR non-overlap
   generators were too slow, and decode skew added to them. Fix: cross-coupled NAND3 pairs
   (64 to 86 ps at tt).
4. **Slot phases switching 200 to 340 ps after the lo edge**, so a slot did not hold whole lo
   periods. Fix: the slot counter on the gated clock, a shallow decode, and two long-channel
   stages in the lo chains to line lo up with the phases.
5. **lo/lob edges moving up to 10 ps every other cycle**: the state-dependent input capacitance
   of flip-flop clock pins and of the multiplexer loaded the divider's outputs directly. Fix:
   buffers and dummy gates.
6. **Counter missing a step at ss -40 C**: a three-gate path from the divider to D, and one
   flip-flop held its output at 0.4 V under its load. Fix: a one-gate multiplexer select, and
   that output buffered.
7. **Open: the lo/lob both-off gap** is 33.6, 51.4 and 19.2 ps at 0.75 V at tt, ss and ff
   against 10 ps. It was widened on purpose (csf section, item 3), because a shorter both-off
   time near the switches' threshold makes the P/N step follow the mismatch of the two chains.
   The wider gap costs no gain. csf_leak, run by hand with its bench lo and lob both off for
   19, 32 and 9 ps at mid-swing, gave +0.11, +0.05 and +0.16 dB at tt, ss and ff. The lo duty
   at ss, 47.3 %, now limits how far the gap can grow.
8. **Open: rotation-phase gaps** track gate delay: 49.6 ps at ff, 115 ps at ss against 50 to 100.
9. **Open: clkgen power** 442 uW at tt with the estimated switch loads, against its 400 uW budget
   (the 1.3 mW row is on the whole macro).

## seq (sequencer)

1. **Never reset under d_cosim** (clkgen_phases): en starts low and the slot clock is parked, so
   the simulator never sees an edge of the asynchronous reset, and every output stayed low. Fix:
   a 1 ps power-on pulse into the same reset, in simulation only (`ifndef SYNTHESIS`), standing
   for the level-sensitive reset that en low is in silicon. The Icarus reset test drives en
   itself on the build with SYNTHESIS defined, so it does not lean on this pulse.
2. **One slot early**: clkgen starts clk8 with the first rising edge after en, so the k-th edge
   opens slot k - 1. Fix: the slot counter starts at N_SYNC; arst falls at 35.05 ns (slot 8).
3. **A stale decision could set det** (rx_quiet, ss, with clkgen's new lo timing): the comparator's
   output latch has no reset, and at ss the first decision after cen reached dout about 1 ns
   after the clk8 edge at which valid rises and seq first reads it. That read returned the
   latch's start-up state, which had settled high, and det was set with no carrier. In the chip
   the latch would hold the last decision of the previous active period. Fix: seq counts
   decisions from the edge after valid rises (`valid && dec`), which costs one slot of detection
   time; and the whole-circuit decks start the latch decided, as the power deck did, since
   from its metastable operating point it resolves at a random late time.
   Item 4 replaced the skipped slot: det now reads dec at clk8's fall. Starting the latch low
   hid the cause, which item 7 mends.
4. **dec to det missed setup at the slow corner** (seq_flow, slow Liberty, 5 % derate): ckc
   rises at clk8's fall and the decision takes 1.94 ns at ss, so dec reached the flop at clk8's
   rise with -0.24 ns of slack. The whole-circuit runs agree: dout moved 3.9 to 4.3 ns after
   clk8's rise, 0.1 to 0.5 ns before the next one. Fix: det samples dec at clk8's fall, where
   the decision before has had half a slot to settle (2.3 ns of setup margin) and the next has
   not begun. det rises half a slot later: t_detect_ns 215.2, 210.9 and 130.1 ns at tt, ss and
   ff against 213.0, 208.7 and 127.9, and rx_quiet at ss still gives no fire (signoff sim).
5. **The power-on pulse made no edge** (seq_bench): with en low from time zero the reset was
   already high, so the pulse ORed onto it did nothing, the synchroniser stayed unknown and
   the first sequence ran two slots early. Fix: in simulation only, the reset is held low for
   the first picosecond and then pulsed.
6. **The flow's grid did not fit** (seq_flow, PDN-0185): at 30 % utilisation the 51 um core was
   too narrow for the stock grid's TopMetal1 straps. Fix: CORE_UTILIZATION 10. With
   HOLD_SLACK_MARGIN 0.05 the fast corner's hold slack was 0.049 ns; 0.1 gives 0.118 ns.
7. **A stale decision set det with no carrier** (cmp_first on the earlier seq at tt, ss and ss
   with bcs passives; its first decision alone at five of the seven crossings). In power-down
   bbamp's outputs sit near vdd, so the comparator's signal tail node charges to about 1.0 V and
   the threshold tail's to 0.62 V, and neither discharges while ckc is low. At the first ckc
   rise after cen the current-limited tails must pull both to about 0.4 V, and that decision
   outlasted its half slot. 60 mV read low at tt, ss and every crossing but the two fast hot
   ones, and a latch left high read as a fire at 0 and 20 mV at ss with bcs passives and at 20
   mV at ff, -40 C. The output latch kept the earlier active period's state, and seq read it as
   the first valid decision. Fix: valid rises at slot 26, so the first decision after cen is
   made but never read. From the second decision on both tails start near their working point,
   and cmp_first's marked decisions and det were right at every corner and crossing. Enable to
   valid moves one slot later, and detection by up to one slot. rx_quiet with the latch high
   gave no fire and no det at tt, ss and ff through 400 ns, and at ss -40 C with bcs passives;
   CI runs it as rx_quiet_stale through 200 ns, since its drift matched the stale = 0 runs
   within 0.01 mV and the 400 ns runs put CI over its CPU budget.

## Model

1. **The ber loop was slow** (wurx_sim, ber): the first top stepped slots through a clock made
   with delays under Verilator's timing support, 1.2 million slots a second and about 150 s a
   ber run. Fix: the C++ main drives clk8, the bits run in a clocked block, and the Gaussian
   draws use the polar method, 2.4 million slots a second.
2. **Icarus and Verilator ordered the bit engine's start differently** (a 150-bit run stopped at
   bit 90 in one and 115 in the other). Fix: it is armed mid-slot, and a test compares a short
   ber run in both.
3. **kT/C of the leaving rotating capacitor was drawn twice** (on CR and on CH1, independently),
   4.6 % too much noise. Fix: one correlated draw.
4. **Icarus read "\r" in a string as the letter r**, so rout_ohm was read as out_ohm. Fix:
   characters are compared by their codes.
5. **The parameter runs fell to gmin and source stepping** (model_params, one deck with every
   block): 4.7 CPU-minutes at tt, most of it gmref's transient carrying every other block.
   Fix: gmref's copy runs in a deck of its own, and every node of lnta, bbamp and the comparator
   load is hinted from a point tracked out of bbamp's reset: 10 to 13 CPU-seconds a corner.
6. **The chain's gain fit over a third of an IF period was unreliable** (model_gain): slot-rate
   ripple and the alternation of CRa's and CRb's slots moved it by up to 2 dB for a 5 ns move of
   the window. Fix: a fit of a sine, an offset and a slope to means over two slots, corrected
   for the averaging, over 16 slots ending at 170 ns, within 0.16 dB of the fit over a whole IF
   period ending at 300 ns at tt and ss.
7. **bbamp's gain read from its peak was 0.15 dB above its 5 MHz gain.** Fix: amp_gain is
   anchored at the IF, with the high-pass and the closed-loop pole taken out.
8. **Open: the model reads 0.97 dB above the chain at ss** (model_gain: 50.17 against 49.20 dB),
   against 0.05 at tt and 0.21 at ff. The chain's gain at ss still creeps down through the run
   (1.13 dB above the 300 ns figure) while lnta's bias swings about 9 mV with a 250 to 300 ns
   period, the underdamped loop of lnta_startup. The model carries lnta's settled bias.
9. **Open: the fs/8 rejection is 32 to 36 dB** against the stretch row's 40 (model_resp): Cp and
   lnta's Rout leak charge between packets, which weights the eight packets unequally and fills
   the FIR's null at fs/8. With no leak the same model gives 103.6 dB.

## Benches

1. `ac lin 2 f f` gave a single point: one `ac` per frequency instead (lnta_ac).
2. `.save` also restricts what an operating point keeps: the Ron ammeters are saved explicitly
   (csf_leak).
3. A scratch deck with rfin floating converged to a false operating point; the benches have a DC
   path through the L-match's inductor.
4. **The comparator's output latch starts metastable** in every deck with an operating point
   (dout at 0.59 V at tt), resolves at a time and to a side that the smallest change moves, and
   draws about 100 uA meanwhile. The whole-circuit decks put `.ic` on its two nodes (dout low).

## bbamp (amplifier and reference)

1. **Mirror ratios off by up to 2.6x** (bbamp_ac): drain-voltage sensitivity at L = 1 um and
   narrow-finger effects. Fix: L = 2 um and equal 4 um fingers in every current source.
2. **Start-up circuit left on at ss**: its sense device too weak at Vt = 0.44 V. Fix: a stronger
   sense device; a 1 uA pull-up (not 0.2 uA) starts the reference in about 10 ns.
3. **CMFB saturated at the corners**: the pair steered fully and its tail did not match what the
   loads needed. Fix: exact mirror ratios, a wider diode, degenerated CMFB pairs.
4. **CM loop phase margin 15 deg** (amp_stb): large capacitance on the CMFB control node and too
   much CM gain. Fix: short-L loads and diode, degenerated pairs (62.5 deg at tt).
5. **A stuck state with outputs and summing nodes at 0 V**: the input pair off, a fixed load held
   the first stage's drains at vdd. Fix: every load under CMFB control, plus a 1 uA bleed.
6. **Operating point fell back on a transient one** at ss in bbamp_ac and amp_stb (the
   comparator's latch is bistable): `.nodeset` hints for the latch and the bias in those benches.
7. **Not settled when arst falls** (offset, mismatch samples): in power-down the outputs sit at
   vdd and came down through CH2 at only 15 uA, undershooting and still recovering at 35 ns;
   with mismatch the summing nodes held 10 to 40 mV of differential error at release, which CH2
   put on the output times 8 and the high-pass bled off over 0.5 to 1 us, through the whole
   offset ramp (and after every wake-up in the chip). Fix: a 30 uA sink on each output active
   only while en and arst are both high, and vcm's capacitor cut from 60 to 20 fF so vcm is
   settled at 35 ns. The summing-node error at release is now below 1 mV.
8. **Open: power-down 0.96 uA at ff** against its 0.7 uA budget (the 5 uA row is on the macro):
   outputs, summing nodes and first-stage drains parked at vdd leave about 100 um of long NMOS
   with 1.26 V across it, and the input and CMFB pairs on. Parking those nodes low needs start-up
   and offset rechecked.
9. **The constant-gm reference on rhigh moved 0.46x (ss) to 2.2x (ff)** of its tt current
   (rhigh's corners and temperature coefficient): bbamp draws 230 uA at ff against its 150 uA
   budget, and lnta's current follows. Replaced by gmref (item 10).

10. **The constant-gm reference replaced by gmref** (RV-1): a beta multiplier (MN2 = 4 MN1) whose
    resistor is a switched capacitor, two 69 fF units in antiphase on lo/lob (R = 1/(2 fLO Csc),
    about 8 kohm), a 384 fF smoothing capacitor on rs and the PMOS mirror gate as the dominant
    pole (RB-1). Its currents move 0.78x (ss) to 1.17x (ff) of tt against 0.46x to 2.2x before,
    and it settles within 1 % in 14 to 20 ns.
11. **Slow reference start** (ref_loop): a 300 fF pole capacitor on pb, charged by 2 uA of
    start-up current, took 80 ns to 1 %. Fix: dropped (the mirror's own gates keep that pole
    dominant), a stronger start-up, and 100 fF from enb that pulls pb near its working value.
12. **bbamp not biased when arst fell** (startup): the mirror-gate node (about 450 fF) took 40 ns on
    10 uA, and vcm (about 400 fF, mostly the pseudo-resistor replica) was pulled below ground by
    the CMFB pairs' Cgs as the outputs fell; the summing nodes froze a 40 mV common-mode error.
    Fix: 200 fF on the mirror gates and 400 fF on vcm driven from en.
13. **Operating points failed at ss** in the decks that copy gmref: its powered-down outputs
    floated on leakage and the transient fallback starved the amplifier (a 30 kHz high-pass).
    Fix: the copy starts powered down with its capacitors discharged, 1 Gohm on the bench loads.
14. **csf_leak biased lnta with 0 A**: its `.save` list dropped the reference's ammeter and the
    measure failed. Fix: the vector saved, and a deck stops when the reference gives under 1 uA.
15. **amp_stb had no operating point at ss** (CI, ss): gmin stepping, source stepping and the
    transient fallback all failed before its ac analysis, and the two margin rows got no figure
    there. ngspice named a node of the reference's bench copy, but every node was NaN and the copy
    was already powered down; one amplifier copy alone at ss failed the same way. Cause: a false,
    nearly DC state of the amplifier at ss, which Newton and gmin stepping reach (summing nodes at
    43 mV, outputs at 0.49 V, the input pair and the pseudo-resistors off, femtoamps of leftover
    current); the transient fallback spent 11.9 CPU-minutes and stopped off DC. Hints for the
    amplifier's nodes alone did not help until the comparator's bias node was hinted too. Fix: the
    copies sit in reset during the reference's transient, the deck sweeps arst from vddd to 0 V to
    carry that point out of reset, uses it as the hints for every copy, and refuses an operating
    point whose summing node is more than 2 mV off its output. amp_stb now gives 84.2 deg
    (differential) and 73.2 deg (CM) at ss in 2.6 to 3 CPU-minutes, and tt and ff are unchanged.
16. **The Miller zero resistors do not set the differential margin**: with them left out amp_stb
    still gave 69.5 deg at ff (74.6 with them), so that slip could not serve as a planted fault.
    The planted fault is the Miller capacitors drawn at a quarter of their area, which drops the
    common-mode margin to 37.4 deg at tt and 25.1 at ff, but only to 49.1 at ss, where the row
    still passes (signoff sim runs on the mended amp_stb).
17. **A dead state of the amplifier** (a transient bench of bbcore as in the chip, run by hand at
    tt, ss and ff): with the input pair off the loads need only the 1 uA bleed, the CMFB holds the
    outputs near 0.45 V, and the pseudo-resistors get too little Vsg to lift the summing nodes
    (43 mV at ss). Started there, the amplifier stayed for 100 us at ss and 2 us at tt and ff; a
    -0.3 V common-mode kick on CH2's top plates left it not within 1 % after 40 us at ss, and
    -0.7 V put it into the dead state. Fix: a guard of 11 devices (XG1 to XG11) that senses the
    tail sagging against vcm (88 mV at ss, 179 mV at ff), then sources about 1.3 uA into both
    summing nodes until a hold sense lets go near the working point; off with en low, 95 nA at
    the working point. Recovery is now 56 to 97 ns from the dead state and 25 to 40 ns after the
    -0.3 V kick. Tried and not kept: pulling the pair's drains down (the guard latched on),
    pushing the outputs up (the CMFB balanced it into a new stuck state), NMOS followers (70 mV
    short at ss), a 0.3/2 PMOS source (42 pA of leak at ff, 2.1 mV on the summing nodes), and a
    single trip and release threshold. The guard's devices come before cmp's in the netlist, so
    every mismatch sample of the offset row is drawn anew.
18. **bbamp_ac's operating point was off DC at ss and ff**: its hints named xd.pbl, xd.tail and
    others, which lie inside the core instance (xd.xcore.*), so ngspice ignored them, Newton
    failed, and the transient fallback left the summing nodes 7.6 mV (ss) and 13 mV (ff) off the
    outputs. Fix: amp_stb's method (reset during the reference's transient, an arst sweep out of
    reset, hints from that point, and no figures when a summing node is over 2 mV off its
    output). The high-pass corner moved from 106.9 to 105.8 kHz at ss and 255.9 to 260.9 at ff.
19. **Slow return from power-down**: with the outputs parked at 0 V, the 1 uA bleeds took 80 ns
    to bring the stage back to its working point. Fix: en low parks the outputs, and through arst
    the summing nodes, at vdd, from where the CMFB pulls them down fast.

## cmp (comparator)

1. **Kickback starved the threshold pair** (cmp_time): the tail's fall kicked the bare 10 kohm
   threshold nodes down by about 260 mV. Fix: 100 fF on every gate and the same 10 kohm on the
   signal inputs, so all four gates see the same network.
2. **More than 10 mV of hysteresis**: the SR latch loaded the StrongARM's outputs unequally with
   its state. Fix: the outputs buffered before the SR latch.
3. **Offset sigma 15.5 mV on the comparator alone** (offset, mismatch; found by turning
   mismatch on for one device group at a time): the latch NMOS (1u/0.13u) gave about 12 mV,
   because a strong 3u/0.13u tail left the 4u/0.9u inputs at about 0.35 V of overdrive and a gain
   of about 1 before the latch fired. Fix: a weak tail (0.8u/0.5u), wide short inputs
   (14u/0.35u, 2.5 mV a pair), a 2u/0.5u latch NMOS. The offset row over 30 samples at tt went
   from -19..+80 mV (some never fired) to a sigma of 5.34 mV.
4. **The threshold's weight** was exact only while both pairs sat at one common mode (the
   kick ripple through the feeds moved them apart by up to 13 mV at ss). Closed by item 6.
5. **The offset bench halved the threshold** (offset, every run of the first cut): the feed
   resistor of vthn took vcm instead of vcm - r/2, so the comparator saw r/2 as its threshold.
   The first cut's 5.34 mV offset sigma and the 0.74 weight of the threshold pair were both read
   through this halving and are void. Fix: the feed mended; the first cut was not rerun on it.
6. **Two pairs on one tail weigh unequally** (RV-2): the tail's current splits exponentially
   with the pairs' common-mode difference. Fix: the comparator is now a double-tail design, each
   input pair on its own current-source tail mirrored from the reference's ibc. A planted +5 and
   -5 mV move the measured threshold by +5.08 and -5.08 mV at tt, +5.04 and -5.08 at ss, +5.04
   and -5.08 at ff (weight within 1.6 %).
7. **A StrongARM on current-source tails stalled** (cmp_time, ss): decisions went missing at ss
   and took 2.1 ns at tt, because the latch regenerated only as fast as the tails discharged the
   pairs' sources, and oa/ob stalled near 0.6 V. Fix: the double tail, the latch on a clocked
   PMOS tail of its own.
8. **89 uW at tt** with a 3 um latch tail, its current crossing the reset devices until the
   first stage's nodes fall. Fix: 0.5/0.2 um. Open: 48.5 uW plus 12 uW of bias at tt against a
   budget of about 40 uW (the 1.3 mW row is on the macro).
9. **cmp_time's first +1 mV decision came out wrong**: the input changed while the integrating
   first stage was still working. Fix: the input changes at the start of the slot.
10. **Open: the offset ramp's start moves the trip point** (offset, 3 seeds at tt): vos_mv moved by
    up to 2.3 mV between a 1 mV and a 0.4 mV ramp, and by up to 6 mV between ramps that start at
    +40 and +80 mV, while the amplifier's averaged output moved 0.34 mV. Some memory in the
    amplifier and comparator under mismatch shifts the trip point; its cause is not found.

## Whole-circuit integration

1. **lnta not settled 100 ns after enable** (startup, tt: t_lnta_ns = 245). The cascode gates'
   500 fF decoupling charged from 2.5 uA bias branches (about 200 ns), and the header's drain
   (2 pF of Cdec) and Cc (1 pF) started from 0 V with only the inverter's 30 uA to charge them,
   so the bias was still moving when frst fell; after frst the gate could follow only through
   Rf (300 kohm, 1 pF) and the output swung to the rail and back. Fix: the cascode gates'
   decoupling cut to 50 fF (3.5 kohm at 900 MHz against 45 to 80 kohm of bias network), and the
   header's drain held at vdd while en is low (its working value is 0.89 V), which also
   starts the gate high. t_lnta_ns is 72 ns at tt.

2. **Open: a P/N step on the filter with no carrier** (RV-3; csf_quiet, which holds the summing
   nodes and prints v2p - v2n, and rx_quiet's drift_mv). The lo and lob switches put about
   2.3 mV of their own gate charge on whichever CH1 side they connect, and the rotating
   capacitor leaves CH1 at the slot edge while lo is still on, so every slot it samples CH1p at
   its connected level and CH1n at its isolated level. Swapping lo and lob at csf flips the sign,
   bench clocks with the slot edge on lo's rising edge give -2.0 mV, and a 60 kohm source in
   place of lnta keeps it; lo and lob match within 1.7 ps, so clkgen's duty is not the cause.
   v2_mv is +1.17 mV at tt, +0.26 at ss, +0.73 at ff on the schematic csf (8 times that at the
   comparator). Attempt 1: a dummy NMOS on each CH1 driven by the opposite phase; 1.1 um gave
   -0.02 (tt), +0.04 (ss) and -0.87 mV (ff), and no single width holds 0.25 mV (2 mV at the
   comparator) at all three corners, so it was not taken. A fix likely needs both CH1 sides in
   the same state when the rotating capacitor leaves them (a both-off window at the slot edge in
   clkgen and csf); not tried. The drawn core adds its own share: its P and N halves are not
   mirror images in coupling (for example ch1p to sumn 6.0 fF against ch1n to sump 0.35 fF, lo to
   crap 0.16 fF against lob to cran 0.002 fF), and csf_quiet gives -1.41 mV on the extraction
   against +1.00 mV on the schematic at tt. Attempt 2: the core redrawn with P and N as mirror
   images (csf layout, item 7) gives -0.025 mV at tt on the extraction, whose own couplings
   happen to cancel the switches' share there. Attempt 3, in clkgen: on the drawn core's
   loads ia fell 44 ps before lo, so CR left CH1P while lo still connected it (CH1P - CH1N a
   square wave at the LO rate, +0.8 and -3.3 mV at tt). The two delay stages of lo's and lob's
   drivers at 0.13 um in place of 0.2 um put lo's fall within 21 ps of ia's, with ib 31 to
   44 ps after it at every corner. rx_quiet's drift_mv went from 2.59 to 0.65 mV at tt, 4.55 to
   3.51 at ss and 4.16 to 2.24 at ff (csf_quiet +0.256, -0.353 and -0.409 mV); lo/lob
   non-overlap and duty hold (gap 18.6, 32.4 and 6.8 ps). No slot-edge position from 40 ps
   before to 115 ps after lo's fall took csf_quiet above about -0.35 mV at ss and -0.39 at ff, so
   what is left there does not depend on timing; the drawn core's remaining P/N coupling
   differences (cran to crbp 0.51 fF against crap to crbn 0.01) are the likely cause, not run.
   A twin flip-flop that made ia and ib fall within 6 ps of each other made ss worse (-0.66 mV)
   and was not kept. A 0.45 mV alternation on V2 between CRa's and CRb's slots remains.


3. **Conversion gain 47.9 dB at ss** (rx_carrier, CI; 49 to 53 dB wanted). Attempt 1, gmref in
   place of the rhigh reference, took it from 44.8 to 47.9 dB. A probe of the whole circuit at
   ss (rx_carrier run to 605 ns with ammeters on lnta's supply and ibl) found the cause: lnta's
   current and ibl match its block bench, but the lo and lob switches have about 0.07 V of
   overdrive at ss (gate at 1.14 V, source at the filter's common mode of about 0.52 V), so their
   Ron is 6.9 kohm and Ron Cp about a third of the half period. The gain falls about 0.05 dB for
   every mV of common mode, so more reference current, which raises lnta's gm and its output
   bias together, buys nothing (csf_leak V2 31.34 dB at 8.4 uA, 31.24 at 12 uA): the header's
   headroom is not the limit. The whole circuit read lower than csf_leak because lnta's bias is
   still ringing (about 300 ns period) through the measurement: gmo is 0.604 V at 60 to 80 ns,
   0.500 V at 270 ns and 0.523 V at 420 ns, against csf_leak's 0.498 V. Attempt 2: lnta's input
   NMOS at 12.5/0.25 um, which lowers its Vgs and so the filter's common mode (0.473 V at ss):
   49.73 dB at ss, but csf_leak V2 fell 1.39 dB at ff, which would put ff near 48.8 dB; not
   kept. Attempt 3: the input NMOS at 17.3/0.18 um (same gate area): 51.80 dB at tt, 49.36 at ss
   and 49.51 at ff (rx_carrier, signoff sim, before clkgen's new timing and bbamp's guard), so
   every gain row is met; lnta's gm 1.056, 0.875 and 0.893 mS. Kept, at a cost in start-up at tt
   (item 4).
4. **lnta start-up at ss and ff** (fixed by the new bias loop, lnta items 6 and 7) (startup: not settled in 200 ns at ss, 105.6 ns at ff;
   32 ns at tt). With the clocks running, lnta's output carries the filter's common-mode
   capacitance (about 2 pF), and its bias loop (Rf Cc of 300 to 435 ns, the output pole at 30 to
   110 ns, loop gain 35 to 45) is underdamped, decaying over 50 to 180 ns. At ss the frst bypass
   NMOS is nearly off (source near 0.52 V, threshold with body effect about 0.55 V). Tried and
   not kept: a 20 um PMOS bypass with its n-well on the gate, a slow frst edge, a 20 um NMOS dummy
   to cancel the release kick. With attempt 3 at
   the gain (item 3), the loop rings by about 4 mV around 0.412 V at tt with a period of about
   250 ns, within 1 % only from about 190 ns (not settled in the 200 ns deck), while ff settles in
   42.2 ns and ss is still not settled. The loop needs damping; that is a fourth attempt, not run.
5. **Mismatch in the whole circuit: a 34 mV step with no carrier** (rx_quiet at tt with mismatch,
   seed 10, run by hand on the deck that signoff wrote, with the kit's mismatch libraries and
   `.option seed=10`). Seed 10 gave the largest positive offset of the offset row's 30 samples
   (+17.2 mV). The whole-circuit deck draws its mismatch in the order of its own instances, so it
   does not reproduce the offset deck's draws for the amplifier and comparator: this run is one
   more mismatch sample of the whole circuit. It made no false fire, but outp - outn reached
   34.4 mV (drift_mv) against the 40 mV threshold and settled only at 281.7 ns (t_valid_ns,
   against 200). Open: the amplifier's reset release under mismatch steps the output, and only
   the high-pass removes it (see also cmp item 10). Superseded by item 6.
6. **Open: the release under mismatch, and the bit error ratio with it** (make mismatch, rx_quiet
   at tt over 10 seeds; ber at tt, ss and ff). With the new lnta and clkgen's new last stage no
   seed fires, but outp - outn still departs from its settled value by 7.14 mV (seed 4) and
   6.17 mV (seed 1) after valid, against 5 mV, and the settled value's sigma is 8.03 mV. Much of
   it is the filter's step under mismatch (csf item 3), which forms before valid and decays only
   through the 0.2 MHz high-pass, so at 400 ns it is still in the settled value. The ber bench now
   takes 24.1 mV (three of those sigmas) as its offset and 7.14 mV as its step; their sum leaves
   8.8 mV below the 40 mV threshold, and the noise fires nearly every zero: ber 0.446, 0.0041
   and 0.872 at tt, ss and ff, against 1e-3 (0 at every corner with the offset row's 21 mV and a
   3 mV step). The step must come down at its source for this row to hold; two attempts are
   recorded in csf item 3.

## Run time (DR-15)

1. **A whole-circuit run took 25 minutes, not 10** (rx_carrier, tt, 600 ns). Two causes found:
   ngspice lowers trtol to 1 whenever XSPICE devices are in the deck (the sequencer's d_cosim),
   which doubled the time points (fixed: `set xtrtol=7` in the configuration's start-up
   lines, SPICE's own default); and `.tran 10p` caps ngspice's internal step at 10 ps, so a
   600 ns run is at least 60,000 points. The power deck, with the sequencer as kit cells at
   transistor level, ran over 35 minutes at 10 ps; at a 50 ps cap the kit-cell sequencer alone
   ran 2.3 times faster (5,900 against 20,600 points for 200 ns). **Open**: rx_carrier and
   rx_quiet keep the 10 ps cap, with which their figures were made; a 50 ps cap for them needs a
   comparison of gain_db first.
2. **The power deck printed no figure** (power, tt): its `.meas ... par('-i(vdd)*v(vdd)')` made
   B-source vectors that `.save` left out, and `.meas` results in the netlist were not vectors
   that the control block could compute on. Fix: the measures are `meas` commands in the control
   block, and power is the average current times the constant supply. Run on the deck's en-low
   part alone: 0.18 uA at tt, 1.81 uA at ff (1.13 on vdd, 0.69 on vddd). The whole deck at a
   50 ps cap still took over 35 minutes of CPU for 202 ns: about 100 ms a time point while en
   is low, so Newton's iterations there are the cost; the cause is not found yet.
3. **The power deck's power-down part** (power, ff, run by hand on the deck that signoff wrote):
   it costs about 33 ms a time point, with 60 points a nanosecond set by the running bench
   clock's 50 ps edges and 3.7 Newton iterations a point at 8.9 ms of device evaluation each.
   That is no more than the active part's cost a point, so the five-fold figure of the first
   cut was not reproduced. Its operating point left the comparator's output latch metastable
   (dout at 0.73 V, about 100 uA from vdd) until it resolved. Fix: the latch starts decided
   (.ic), and the deck is 153 ns long (en at 20 ns, power-down averaged over 5 to 20 ns, active
   power over five slots after cen), 14.5 CPU-minutes at tt.
4. **CI over its CPU budget**: the clean-clone run took 220.6 CPU-minutes against 200 (the six
   whole-circuit runs 19 to 21 minutes each, power 14.5 and 16, startup 7 to 8.4 each, the 30
   offset seeds about a minute each, amp_stb at ss 11.9 on its failing operating point). The
   offset bench went from about 2.5 to 1 CPU-minute a seed by taking its bias from bench
   sources at gmref's tt outputs in place of gmref on 900 MHz clocks. With items 6 to 8 below
   and amp_stb's mended operating point at ss, the clean-clone CI run of commit f9d61ba took
   193.6 CPU-minutes and 32.5 minutes on 8 cores; the six whole-circuit runs are 124 of them.
5. **rx_carrier's length**: at tt the gain over the last IF period before 425 ns (51.96 dB) agrees
   with the one before 605 ns (51.77) within 0.2 dB, but at ss it does not (47.94 against 47.02
   dB, crossings, phase 0): the chain has not settled at ss, whose 5 MHz amplitude moves by about
   1 dB from one IF period to the next. CI keeps 425 ns. On the present design (crossings run
   of commit 3423795's design, phase 0) the two windows give 52.05 and 51.86 dB at tt and 49.36
   and 48.83 dB at ss: ss still moves 0.5 dB between them, as lnta's bias is still ringing
   (whole-circuit item 3). The same run found phase 0 the latest to detect (213 ns at tt, 208.7
   at ss, against 115.2 and 115.4 at phase 270), so the CI deck now starts at phase 0.
6. **The whole-circuit decks' time points are set by charge accuracy** (rx_carrier, tt, 0 to 130 ns
   of the deck that signoff wrote, rerun by hand with `rusage`): 16,900 time points (130 a
   nanosecond), 3.8 Newton iterations a point and 6.8 ms an iteration. A 25 ps step cap alone gave
   17,300 points with 3,700 rejected, and a charge tolerance of 0.1 fC alone 16,000: the
   truncation error on the filter's charge sets the step. A 50 ps cap with reltol 3e-4 and chgtol
   1e-13 together gave 5,800 points, 2.4 times faster, but over the whole deck at tt it moved
   gain_db from 51.73 to 51.36 dB and drift_mv from 2.4 to 13.6 mV (t_valid_ns from 112.8 to
   183.9): a charge-sharing filter needs its charge to about 0.01 fC. Not taken for the
   whole-circuit decks. On 0 to 130 ns, outp - outn moved by up to 2.4 mV with the 50 ps cap and
   chgtol 1e-13, 0.7 mV with the cap and reltol 3e-4 (1.5 times faster), and 0.2 mV or less with
   any one of the three alone. The offset bench with reltol 3e-4 and chgtol 1e-13 ran twice as
   fast, but two of three samples fired one decision earlier, both towards zero, which would
   shrink the sigma: not taken either.
7. **The power and startup decks take the looser tolerances** (reltol 3e-4, chgtol 1e-13; startup
   also a 50 ps step cap in place of 20 ps): their figures are averages of supply current and
   settling times of bias nodes, not charge on the filter. power: pd_ua at ff 1.781 against
   1.775 uA, active_mw at tt 0.807 against 0.800, 6.8 and 7.1 CPU-minutes against 14.5 and 16.
   startup: t_lnta_ns 32.2 (tt, unchanged), still not settled at ss, 112.2 against 107.8 ns at ff
   (one slot of the figure's LO-period averaging, later), t_amp_ns unchanged at all three,
   about 4 CPU-minutes each against 7.3 to 8.4. The power-down average at tt, which no row
   holds, moved from 0.145 to 0.092 uA: at these tolerances a 15 ns average of a 0.1 uA current
   is good to about 0.05 uA.
8. **The offset deck stops at its first firing decision** (`stop when` in its control block):
   the same vos_mv to the last digit on three samples, 0.55 in place of 0.95 CPU-minutes a
   sample.
9. **amp_stb simulated six copies of the amplifier** (one for each CH2 state and loop), so
   the reference's 60 ns transient evaluated six idle amplifiers and comparators at every
   time point: 142 of its 235 seconds at tt. Fix: one amplifier, with CH2's top-plate state set by
   alter of two resistor pairs (1 kohm or 1e15 ohm) between the ac runs, the excitations as
   before, and the ac sweeps on the same dec-40 grid cut to 1 MHz to 10 GHz, where every crossing
   lies. Every state's margin is the same to the last printed digit at tt, ss and ff
   (pm_deg 78.418 / 84.130 / 74.585, pm_cm_deg 63.467 / 73.031 / 52.520), and a run takes 0.5 to
   1.1 CPU-minutes in place of 2.6 to 4. The planted Miller-capacitor fault gives pm_cm_deg 37.2,
   48.9 and 25.0 deg at tt, ss and ff on the one-copy deck.
10. **rx_carrier ran 20 ns past the row's window, rx_quiet 4 ns.** The detection row ends 400 ns
   after enable (405 ns into the deck). Read from the waveforms of the clean-clone CI of commit
   8289061, cut at 405 ns, gain_db moves by +0.028, +0.032 and -0.004 dB at tt, ss and ff
   against the 425 ns run and t_detect_ns not at all; rx_quiet cut at 406 ns gives the same
   false_fires, t_valid_ns and drift_mv (1.188 against 1.187 mV at tt). Fix: rx_carrier stops at
   405 ns and rx_quiet at 406 ns, about 3.5 CPU-minutes less over the six runs. The crossings
   run (doc/crossings.md) was made with the 425 ns deck and is not rerun.
11. **The model's benches put CI over its CPU budget** (estimated from `signoff sim` runs: the
   model_gain chain 7 to 8 CPU-minutes a corner, ber about 1.8, sensitivity 1, the seq flow 2,
   the new faults about 3). Tried for the whole-circuit decks, each on rx_carrier and rx_quiet
   at tt against the same decks with the default options: KLU in place of Sparse 1.3, the same
   figures to the last digit and no faster (20.2 and 20.3 CPU-minutes); reltol 3e-4, 2 % faster
   and drift_mv 1.245 against 1.188 mV, not taken. For the model_gain chain reltol 3e-4 moved
   gain_tr_db by 0.001 dB at tt and ss and ran 13 % faster, so it is taken there. For the
   offset bench a 0.2 ns step cap moved 13 of 30 samples by one decision (1 mV), not taken.
   Starting the chain with frst already low did not settle it sooner (ss still moves 0.4 dB
   from 170 to 300 ns), not taken.
   chgtol 3e-14 on rx_carrier and rx_quiet at tt had used 17.9 of the 20.2 CPU-minutes of the
   default run when it was stopped unfinished, so it would save at most 11 %; not taken.
12. **Open: CI over its CPU budget** (clean-clone CI of commit 128ce6f, 8 cores): 236.4
   CPU-minutes by bash's times (231.5 summed over the 77 simulation runs) against 200, in 37.2
   minutes of wall time, no run above 24.0. The model's benches add about 32 (the model_gain
   chain 6.3 to 7.1 a corner, ber 2.4, sensitivity 1.2, the new faults 4), and the six
   whole-circuit decks took 22.3 to 24.0 CPU-minutes each against 19.1 to 21.4 in the CI of
   commit 8289061 for slightly longer decks; both CI runs ran eight simulations at once, and why
   these ran slower was not found. The
   run table first left out the command benches and counted each fault's nested signoff run
   on top of its runs; tools/run_times.py now counts command runs and only leaf runs (its
   figures above are from the fixed tool on that run's folder). A second clean-clone CI on
   commit 13d2cd4 took 228.6 CPU-minutes (222.1 over its 77 runs) with the same figures. In
   signoff/pending.

## csf layout (the drawn filter core)

The core is drawn by layout/csf.py and judged by `signoff run signoff/csf.toml` (DRC, LVS and the
pole ratios a1 and a2 on the extraction, bench csf_poles). Every deck of signoff/wurx.toml
simulates its extraction.

1. **a1 1.7 % low with one drop line a column** (csf_poles, extracted, tt): CR carried 15 % of
   wiring against CH1's 9 %. Fix: one Metal4 line a unit, its offset chosen per row or column.
2. **5.8 fF between v2p and v2n** from a switch's source and drain risers on Metal2 side by side
   (0.22 um apart); 1 fF there moves a2 by about 1 %. Fix: the middle diffusion rises on Metal4.
3. **P and N tracks on one level collide** at the P-to-N switches (ra, rb, frst). Fix: their outer
   diffusions joined under the channel on Metal2, so only one outer diffusion rises.
4. **a1 0.8 % off in the bench**: CRa and CH2 started at 0 V, and the 0.35 V common-mode step acted
   through P/N differences of the parasitics. Fix: the bench presets the common mode.
5. **a2 read 3.4 % high in a single run** from the gates' injected charge. Fix: the bench runs the
   sequence twice with the differential reversed and takes differences.
6. **Via3 spacing (DRC)** where a riser landed beside a line of its own net. Fix: one via.
7. **The interleaved array put a P/N step on the filter** (csf_quiet, extracted, tt: -1.41 mV on
   v2 against +1.00 mV on the schematic). The plan's 5 x 5 array with P and N interleaved and the
   rotating units at the centre was drawn first and met the pole row (0.42 % at every corner),
   but its P and N halves were not mirror images in coupling: ch1p to sumn 6.0 fF against ch1n
   to sump 0.35 fF, ch1p to v2n 3.3 against ch1n to v2p 0.06, lo to crap 0.16 against lob to
   cran 0.002. A 5-wide array cannot hold a P/N mirror, because its centre column maps onto
   itself. Fix, a change of the plan's floorplan: a 6 x 4 array with P in the left three
   columns and N as its mirror image in the right three, every line, track, switch and gate line
   in mirrored pairs, lo's gate line only on P's side and lob's only on N's. csf_quiet then
   gives -0.025 mV at tt. The asymmetries left, over 0.1 fF, come from the four P-to-N switches,
   whose tracks cross the axis (for example cran to crbp 0.51 fF against crap to crbn 0.01).
8. **a2 4.3 % low on the first mirrored drawing**: CH1 lines ran 0.75 um from v2's line and CH1
   units sat beside CH2, so CH1's fill put 6.6 fF differentially onto v2 before the dump. Fix:
   CH2 in the bottom corner beside the axis, CR and CH2 lines at least 1.3 um from CH1's, vss
   between the v2 and CR tracks, and v2 lines 1.4 um wide.
9. **TopMetal1 width (DRC)** at a drop-line offset of 7.4 um left a sliver past the plate's edge.
   Fix: offsets of 7.0 um at most.
10. **Open: the pole row's margin at ff is thin**: 0.998 % against 1 % (10 samples; 0.866 % at tt,
    0.875 % at ss), a2 0.8 to 1 % low. CH1's fill and CR's swing still reach v2 before the dump.
11. **Open: the commutated node carries 3.9 fF of wiring** (1.95 fF on the interleaved drawing),
    because its track now runs from the lo switch to the lob switch across the axis: that raises
    Gp and costs gain. The interleaved drawing cost 1.0 dB to V2 at tt and 0.4 dB at ss against
    the schematic without wire loads (csf_leak); the mirrored drawing's cost was not run on
    csf_leak.
12. **The planted layout fault is not a cross-side wiring**: any unit wired to the other side
    overlaps that side's track on the same level, and the script's overlap guard stops the
    drawing before LVS. The fault wires each side's CRa unit onto its own CH1 track instead.
