Design review
=============

The plan was reviewed before any circuit, then the first whole circuit was measured and
reviewed, then the bias amendment was reviewed on paper. Each finding below is a failing case
with its severity, what was done about it, and the test or run that shows it handled. A run
named "CI" is ``signoff run`` in ``make check`` at tt, ss and ff; a finding still open says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR-1
     - The commutated node's capacitance, any lo/lob overlap and a low-value feedback
       resistor leak the filter's charge, so the gain could land anywhere from 41 to 76 dB.
     - high
     - Every leak in the gain equation, lo/lob break before make, Rf of 300 kohm for bias
       only, cascoded transconductor, Cp kept near 26 fF.
     - csf_leak (cp_ff, gp_us, gain_v2_db), lnta_ac (rout_kohm, cout_ff), clkgen_phases
       (lo_overlap_ps); rx_carrier gain_db in CI on the extracted core; model_gain in CI, whose
       model carries Cp, Rout and Ron from block simulations at each corner. Open: lnta's output
       resistance (about 30 kohm) stays below its 0.2 Mohm target.
   * - DR-2
     - A bare self-biased inverter's current moves about six-fold from ss -40 C to tt.
     - high
     - The inverter's current is forced by a PMOS header that mirrors the reference.
     - lnta_ac i_lnta_ua and gm_ms at tt, ss and ff.
   * - DR-3
     - The amplifier reset released after the filter reset stores an IF sample on CH2.
     - high
     - seq releases arst at slot 8 while frst holds, frst at slot 12, cen at slot 24.
     - clkgen_phases t_arst_ns, t_frst_ns, t_cen_ns; rx_carrier at four carrier start phases
       at tt and ss (``make crossings``).
   * - DR-4
     - A slow ramp at the amplifier input passes through the high-pass and never fires.
     - high
     - The amplifier input stays quiet and the DC-coupled threshold is ramped down.
     - offset bench; tests/test_offset_measure.py with planted +5, -5 and -200 mV, and a
       comparator that fires before the ramp. The bench's threshold feed was found halving the
       threshold and was mended (design notes, cmp item 5).
   * - DR-5
     - sump/sumn named both CH2's top plates and the summing nodes.
     - high
     - sump/sumn are CH2's bottom plates, the top plates stay inside csf.
     - csf and bbamp port lists; model_gain in CI (the model's second pole against the
       transistors' gain at tt, ss and ff).
   * - DR-6
     - The loop margin is lowest with CH2's top plate floating (feedback factor about 0.3).
     - medium
     - Compensated for the floating case.
     - amp_stb pm_deg, worst of floating, on CR and grounded, in CI at tt, ss and ff (78.4,
       84.1 and 74.6 deg).
   * - DR-7
     - enable_to_valid could not fail, as valid is a count of slots.
     - high
     - t_valid_ns is the later of valid and a settled comparator input.
     - rx_quiet t_valid_ns in CI; tests/test_waves.py.
   * - DR-8
     - A mid-rail switch is at threshold at ss -40 C 1.14 V.
     - medium
     - The filter's common mode is the NMOS Vgs (0.3 to 0.5 V), NMOS switches from vddd.
     - csf_leak ron_lo_ohm and ron_rot_ohm at ss; sf and fs in ``make crossings``.
   * - DR-9
     - NMOS pairs starve at a vdd/2 common mode at ss; a threshold pair at another common
       mode scales the threshold.
     - medium
     - vcm near 0.7 V from a Vgs + Vdsat replica; threshold vcm +- 20 mV.
     - cmp_time at ss; amp_stb and startup in CI.
   * - DR-10
     - A pseudo-resistor biased from an unrelated reference moves 10 to 30 times.
     - high
     - Its gate from a diode-connected replica of the same device on a reference current.
     - bbamp_ac hp_khz at tt, ss and ff.
   * - DR-11
     - Above about 55 dB the noise fires beyond a 1e-3 bit error ratio.
     - high
     - Gain window 49 to 53 dB (RB-3), rows gain_window_low and gain_window_high.
     - rx_carrier gain_db in CI against the window rows; ber in CI at tt, ss and ff (40,000
       bits a sign, model); the model's false-fire count against Rice's rate in
       tests/test_model.py.
   * - DR-12
     - Floating TSPC nodes in power-down drift to mid-rail at ff 85 C.
     - high
     - en forces every dynamic node and parks every phase low.
     - power pd_ua at ff in CI, with the bench clock running; clkgen_phases pd_ua.
   * - DR-13
     - clkgen's power line ignored the switch gates' load.
     - minor
     - Re-budgeted at 400 uW.
     - power active_mw at tt in CI.
   * - DR-14
     - The comparator's threshold pair was missing from the offset budget.
     - minor
     - Each pair sized for 3.3 mV sigma.
     - offset, 30 seeds, in CI.
   * - DR-15
     - About 12 whole-circuit runs of 10 to 20 minutes each pass CI's time.
     - minor
     - Saved nodes only, decks as short as their figures need (rx_carrier 405 ns, the power
       deck 153 ns, the offset ramp 1 mV a decision, model_gain's chain 170 ns).
     - The run table that .ci/run prints.
   * - R2-1
     - A one's decaying tail fires in the next zero, and a bit error bench whose bits all end
       at one IF phase can hide it.
     - high
     - The ber bench draws the carrier phase for each bit and counts decisions after a guard
       time of 500 ns, after which the previous bit's tail is below 2.2 % of the tone.
     - ber in CI at tt, ss and ff; the guard time's tail measured by the model's trace mode
       (doc/model.md).
   * - RV-1
     - The rhigh constant-gm reference moves 0.46x to 2.2x of its tt current: gain 44.8 dB at
       ss, start-up 150 ns (lnta) and 124 ns (bbamp) at ss.
     - high
     - gmref, a beta multiplier on a switched capacitor clocked by lo/lob: its currents move
       0.78x to 1.17x of tt. The gain at ss was then limited by the lo switches' overdrive
       at the filter's common mode, so lnta's input NMOS went to L = 0.18 um, which lowers
       that common mode. Open: lnta's start-up (its bias loop is underdamped with the clocks
       running), in signoff/pending.
     - rx_carrier gain_db, startup t_lnta_ns and t_amp_ns in CI; ref_loop and bbamp_ac at tt,
       ss and ff (doc/blocks.md).
   * - RV-2
     - The comparator's threshold pair weighs 0.74 of the signal pair, so 40 mV acts as 30 mV.
     - high
     - A double-tail comparator, each pair on its own current-source tail: weight within
       1.6 % at tt, ss and ff.
     - tests/test_offset_measure.py at tt in CI (+5.08 / -5.08 mV for +5 / -5 mV), recorded
       at ss and ff (doc/blocks.md).
   * - RV-3
     - With no carrier outp - outn steps to +7 mV (tt) and +12 mV (ff) after frst's release.
     - high
     - Cause found: the lo/lob switches' own charge on CH1 and the slot edge falling while lo
       is on; the interleaved drawing added its own P/N couplings. The core is redrawn as
       mirrored halves, and clkgen puts lo's fall within 21 ps of the slot edge. Open where
       drift_mv misses (signoff/pending).
     - rx_quiet drift_mv in CI (row quiet_drift); csf_quiet on the schematic and the
       extraction.
   * - RV-4
     - CI spent about 245 core-minutes, over what a 2-core machine can run in 120 minutes.
     - high
     - rx_carrier 405 ns and rx_quiet 406 ns, the power deck 153 ns with its latch started
       decided, the offset ramp 1 mV a decision with bench bias that stops at the first firing
       decision, amp_stb on one amplifier, the power and startup decks at looser tolerances.
       That reached 193.6 CPU-minutes before the model; with the model's benches and the
       sequencer's flow CI took 236.4 CPU-minutes and 37.2 minutes on 8 cores, no run above
       24.0. Open: the CPU budget (signoff/pending, ci:cpu_minutes).
     - The run table and CPU time that .ci/run prints; the crossings compare 425 and 605 ns.
   * - RV-5
     - The review table was not where the specification names it, the stability probe sat
       inside bbamp, and a bench named the cell library by an absolute path.
     - minor
     - One documents folder doc/ with this table; the amplifier split into bbcore and its
       output connection, so amp_stb opens the loop with its own probe sources; kit cells put
       in by signoff, with no absolute path in any bench.
     - Files; amp_stb in CI.
   * - RB-1
     - A beta multiplier with a switched-capacitor resistor and a smoothing capacitor is
       unstable unless its mirror pole is dominant.
     - high
     - The mirror gate's pole is dominant; no overshoot of a 0.5 uA step at tt, ss, ff.
     - ref_loop at tt, ss and ff (doc/blocks.md); startup in CI.
   * - RB-2
     - A switched capacitor has no DC path, so decks with an operating point see no bias.
     - high
     - The reference is its own subcircuit; .op and .ac decks take bench currents from a
       short transient of it in the same deck.
     - amp_stb in CI; lnta_ac, bbamp_ac, csf_leak (benches/gmref_bias.inc).
   * - RB-3
     - Looser tolerances on the threshold weight and the quiet step leave a 53 dB corner at a
       bit error ratio of 3e-3 to 9e-3.
     - high
     - Weight within 2 %, step within 2 mV, gain 49 to 53 dB.
     - Rows gain_window_low, gain_window_high and quiet_drift in CI; the weight test.
   * - RB-4
     - An rhigh reference with a replica diode still spreads the gain by 6.9 dB.
     - medium
     - Dropped.
     - None needed.
   * - RB-5
     - The whole-circuit decks alone reach about 181 core-minutes.
     - high
     - rx_carrier shortened to about 420 ns, faults on block benches, every run's time
       tabulated.
     - The run table that .ci/run prints.
   * - RC-1
     - The amplifier has a dead state (input pair and pseudo-resistors off, summing nodes near
       ground) that it stays in for 100 us at ss; a -0.7 V common-mode kick puts it there.
     - high
     - A guard in bbcore senses the tail sagging against vcm and lifts both summing nodes
       until a hold sense lets go near the working point.
     - A transient bench of bbcore from the dead state and after kicks of +-0.3 V at tt, ss
       and ff (run by hand, design notes); amp_stb and offset in CI with the guard.
   * - RC-2
     - At ss the first decision after cen reaches dout just after the edge at which valid
       rises, so seq could read the comparator latch's stale state as a fire.
     - high
     - The decks start the latch decided; seq first skipped a slot, and now det samples dec at
       clk8's fall, half a slot after the decision (RS-1).
     - rx_quiet false_fires at tt, ss and ff in CI; seq_bench in CI.
   * - RC-4
     - The first decision after an idle outlasts its half slot at ss; a stale high latch sets
       det with no carrier.
     - high
     - valid rises at slot 26; that decision is never read.
     - cmp_first and rx_quiet_stale in CI; crossings.
   * - RC-3
     - bbamp_ac and amp_stb found no true operating point at ss (and bbamp_ac at ff): hints on
       nodes that do not exist, and a transient fallback that stops off DC.
     - medium
     - Both track the working point out of reset with an arst sweep and refuse a point whose
       summing node is over 2 mV off its output.
     - amp_stb in CI at tt, ss and ff; bbamp_ac at tt, ss and ff (doc/blocks.md).
   * - RL-1
     - The plan's interleaved 5 x 5 array, drawn first, is not a P/N mirror: its extraction
       puts -1.41 mV on v2 with no carrier against +1.00 mV on the schematic.
     - high
     - The core redrawn as a 6 x 4 array with P and N as mirror images (csf_quiet -0.025 mV
       at tt). The pole row's margin at ff is then thin (0.998 % against 1 %).
     - csf_quiet; core_pole_ratio in CI (signoff/csf.toml); the coupling figures in the design
       notes.
   * - RS-1
     - det sampled dec at clk8's rise, 0.1 to 0.5 ns after the decision settles: the stock
       flow's slow corner gave -0.24 ns of setup slack on dec, so the first decisions could be
       missed or read stale in silicon.
     - high
     - det samples dec at clk8's fall, where the decision before has settled and the next has
       not begun (2.3 ns of margin); detection moves half a slot later.
     - seq_flow slack_slow_ns and slack_fast_ns, seq_bench, rx_carrier and rx_quiet in CI.
   * - RS-2
     - In simulation, a power-on pulse ORed onto a reset already high from time zero made no
       edge, so seq's synchroniser stayed unknown and the sequence ran two slots early.
     - medium
     - In simulation only, the reset is held low for the first picosecond, then pulsed; the
       reset test runs on the build with SYNTHESIS defined, which has neither.
     - seq_bench and seq_reset in CI.
   * - R3-1
     - lnta's bias loop (output, Rf, gate) has two slow poles within a decade, about 25 degrees
       of margin with the filter's 1.8 pF: the output rings at about 250 ns, lnta_startup 141.1
       ns at tt and unsettled at ss.
     - high
     - Each gate biased through Rf from a cascoded replica; the output's common mode held by a
       loop whose only slow pole is the output (a PMOS pair into a trim behind the PMOS
       cascode); gates precharged to the replicas while frst is high.
     - startup (lnta_startup) in CI at tt, ss and ff; lnta_loop at tt, ss, ff and the
       crossings (phase margin, 1 uA step), doc/blocks.md.
   * - R3-2
     - With mismatch and no carrier the comparator input steps to 30.8 and 34.4 mV after the
       resets' release (seeds 26 and 10), against the 40 mV threshold; the offset row holds
       neither the filter's nor the transconductor's mismatch.
     - high
     - Cause found by switching one block's mismatch off at a time: the lo/lob skew from
       clkgen's mismatch, about 0.16 mV on CH2 a ps. clkgen's last stage now crosses lo and lob
       below mid-rail, which cuts that slope to 0.01 to 0.04 mV a ps (csf_quiet over 8 seeds:
       1.28 to 0.40 mV rms at tt). ber takes its offset and step from the whole circuit's
       10-seed quiet run.
     - ``make mismatch`` (doc/mismatch.md); csf_quiet with samples (design notes); ber in CI.
   * - R3-3
     - At ff 85 C 1.26 V with wcs passives lnta's stack leaves saturation and Rout falls to
       9.6 kohm; at ss -40 C 1.14 V with bcs passives the lo switch's Ron rises; the whole
       circuit gives 45.54 and 48.46 dB there.
     - high
     - The new bias loop with cascode gates from long, narrow diodes and the output's common
       mode set per corner; rx_carrier rerun at both crossings.
     - ``make crossings`` (doc/crossings.md): lnta_ac's sat_margin_mv and rout_kohm at every
       crossing, rx_carrier at both crossings.
   * - R3-4
     - The drawn arrays are not common-centroid within a side; core_pole_ratio ran its samples
       at tt only and gives 0.998 % at ff.
     - high
     - The lock's row now names tt, ss and ff; the redraw is the next piece of work.
     - core_pole_ratio in CI at tt, ss and ff over 10 samples each (signoff/csf.toml).
   * - R3-5
     - lnta's leak 1/(2 Rout) is of the order of GR and, with Cp, fills the FIR's null at fs/8.
     - medium
     - Rf off the output and the stack saturated: Rout 146, 225 and 89 kohm at tt, ss and ff
       (the ff miss is listed, design notes lnta item 9).
     - lnta_ac rout_kohm; model_resp fs8_rejection_db (stretch) in CI.
   * - R3-6
     - The same CI took 36.1 and 25.9 minutes on two machines of one kind.
     - minor
     - The budget stays 200 CPU-minutes; every record names its run.
     - .ci/run's own print on the final clean clone (README).
   * - RA-1
     - Raising Rout with the old loop moves the output's pole onto the gate's and takes the
       margin to about 10 degrees; an operating-point probe sees the wrong load.
     - high
     - The loop keeps one slow pole (R3-1); its margin is probed with the averaged 1.8 pF on
       the output and by a current step.
     - lnta_loop at tt, ss, ff and the crossings.
   * - RA-2
     - A precharge alone leaves the bypass's release kick on the gate, which decays at Rf Cc.
     - high
     - The replicas settle before frst falls, and the two bypasses are sized so that the gates'
       kicks (about +1 and -1 mV) cancel in the output current; the loop absorbs the rest.
     - startup in CI; the gates' waveforms in the design notes (lnta item 7).
   * - RA-3
     - With both gates at the output the header keeps about 0.1 V at ss -40 C 1.14 V.
     - high
     - No header: the PMOS input's source is on vdd and its gate has a bias of its own;
       lnta_ac prints the stack's smallest Vds - Vdsat.
     - lnta_ac sat_margin_mv at tt, ss, ff and the crossings.
   * - RA-4
     - A fast high-pass kept past frst's fall freezes part of the IF into an offset.
     - high
     - No fast high-pass is used; the step is cut at its source (R3-2).
     - rx_carrier at four start phases at tt and ss (``make crossings``).
   * - RA-5
     - A CR pair off CH2's column has reset links of unequal length, 1 to 2 % of CR.
     - medium
     - Part of the arrays' redraw, not done yet.
     - core_pole_ratio at tt, ss and ff in CI.
