# Benches

Every bench is a plain ngspice deck in benches/, run by `signoff sim signoff/wurx.toml BENCH
--corner C` (or by `signoff run` for the rows). signoff puts the kit's models, the corner's
supplies and temperature and the cells' netlists in front of each deck. This page says what
each deck drives, what loads it, and what it prints. The figures themselves are in the README
and in doc/blocks.md.

## Whole circuit

rx_carrier, rx_quiet, rx_quiet_stale and power share benches/rx_front.inc, the bench around the macro. It is
not a block. It holds the 50 ohm port, the off-macro L-match, the 1.8 GHz bench clock through
50 ohm with 50 ps edges, and enable with a 50 ps edge through 50 ohm. The threshold is the vcm
pin plus and minus 20 mV through 10 kohm each, from a bench reference that follows vcm and
draws nothing from it. Each digital output carries 5 fF and vcm carries 20 fF. The deck sets
rf_amp (the source's EMF, twice the incident voltage) and t_en. stale sets the comparator's
output latch before en: 0 (low) in every deck, and 1 (high, as a fired decision of an earlier
active period leaves it) in rx_quiet_stale. That deck stops 200 ns after enable: the stale
state lasts only until the first resolved decision, about 115 ns after enable, and rx_quiet
with stale = 1 run through 400 ns gave the drift of the stale = 0 runs within 0.01 mV at tt,
ss and ff.

| bench | stimulus | figures |
|---|---|---|
| rx_carrier | -60 dBm at 905 MHz from enable, start phase rf_phase, 405 ns (400 ns from enable); sequencer as RTL in d_cosim | t_detect_ns (enable to det rising); gain_db (5 MHz amplitude of outp - outn over the last whole IF period, over the port's 316.2 uV) |
| rx_quiet | no carrier, 406 ns; sequencer as RTL | false_fires (valid decisions that fire from enable through 400 ns); det_fired (1 if det rose from enable through 400 ns); t_valid_ns (the later of valid rising and outp - outn settled within 4 mV, its common mode within 1 %, sampled at mid-slot); drift_mv (largest abs(outp - outn) of those samples from valid rising through 400 ns); settled_mv (the mean outp - outn of the run's last eight samples); departure_mv (largest abs(outp - outn - settled_mv) of the samples from valid rising to the run's end) |
| rx_quiet_stale | no carrier, dout high before en (stale = 1), 206 ns; sequencer as RTL | false_fires and det_fired from enable through 200 ns (rx.py quiet --window), with rx_quiet's other figures over that window |
| power | -60 dBm carrier, en at 20 ns, 153 ns; sequencer as its Yosys netlist of kit cells at transistor level | pd_ua (both supplies, 5 to 20 ns, en low, bench clock running); active_mw (both supplies over five slots from the slot after cen) |
| startup | lnta through the port and L-match with no carrier, into csf and bbamp loaded by cmp, all biased by gmref; clkgen from the bench clock; arst and frst released at slots 8 and 12 by bench sources; cen low | t_lnta_ns (lnta's output bias within 1 % of final from en); t_amp_ns (the later of the amplifier's output common mode and its vcm within 1 % of final) |

rx_carrier's start phase, 0 degrees, detected latest of four phases at tt and ss in the
crossings run. measure/rx.py and measure/startup.py read the waveforms that the decks write;
startup's figures are taken on averages over each LO period.

The L-match (benches/lmatch.inc) is ideal lumped parts: the inductor's loss is its series
resistance, and nothing of it is on the macro. The receiver's input at rfin is about 74 fF with
a 17 kohm parallel loss at 905 MHz (tt). The series L, the shunt C and those 74 fF make one
series resonance with the source, at which V(rfin) / EMF = 1 / (w Ctot (Rs + RL)) less the
receiver's loss. A gain of about 7 from the incident voltage needs w L / (Rs + RL) of about
3.6, so L = 42 nH (w L = 239 ohm, loaded Q about 3.6, 250 MHz wide) and RL = 15.83 ohm for a Q
of 15. C = 0.61 pF puts the peak of V(rfin) at 905 MHz with the loss included. The gain from
the port's incident voltage to rfin is 17.1 dB at tt and 16.8 dB at ss.

## Mismatch

`make mismatch` runs rx_quiet at tt over mismatch seeds 1 to 10, outside CI. Its configuration,
signoff/mismatch/wurx.toml, adds the row quiet_mismatch (no false fire in any sample), which
draws the samples, and the rows of signoff/wurx.toml on rx_quiet add one run without mismatch.
`signoff sim` runs the samples side by side, one single-threaded ngspice run on each core it is
given (-j, every core by default), so the eleven runs take two rounds on 8 cores.
tools/mismatch.py reads each run's figures from its post.log, prints false_fires, settled_mv
and departure_mv for each seed, the mean and sigma of settled_mv and the largest departure_mv,
and writes the table of Quiet release under mismatch (doc/mismatch.md). It exits 1 when a run gave no figures or a seed fired. You can run
fewer samples on fewer cores with `make mismatch MISMATCH_FLAGS="--samples 2 --cores 2"`.

## Blocks

| bench | block and stimulus | figures |
|---|---|---|
| bbamp_ac | bbamp with CH2 (100 fF) in series into each summing node, CH2's top plates driven differentially at 0.4 V through 1 kohm; the comparator and 10 fF a side as load; iba from a bench source set by gmref's transient in the deck | closed-loop gain, high-pass corner, bandwidth, bias current |
| amp_stb | bbcore with Tian's probe at its outputs (a 0 V source and a 0 A source a side), CH2 (100 fF) into each summing node with its top plate floating (3 fF, 10 Gohm), on a 100 fF rotating capacitor through 1 kohm, or at 0.4 V through 1 kohm, set by alter between the ac runs; the comparator and 10 fF a side as load; iba and ibc from bench sources set by gmref's transient in the deck, the working point tracked out of reset by an arst sweep | pm_deg (the worst of the three CH2 states, differential), pm_cm_deg (the worst, common mode), each state's margin and crossover |
| cmp_first | cmp from power-down on gmref's ibc (bench lo and lob through 50 ohm); its inputs bbamp's output common mode +- vin/2 through 100 ohm, bbamp on a quiet CH2 with arst from seq; threshold as rx_front's; seq as RTL on a bench clk8, and ckc a bench half-slot clock through a kit AND cell gated by cen; the latch started at stale; 133 ns | first_wrong (the first decision after cen against vin's right answer), marked (decisions that valid marks among the first four), marked_wrong, det_wrong (det at 133 ns against the right answer), tsig_first_v and tthr_first_v (the tails' nodes at the first ckc rise) |
| cmp_time | signal pair at vcm +- 0.5 mV through 1 kohm, alternating sign every slot so that any hysteresis shows; threshold pair at vcm through 10 kohm; ckc at 225 MHz; a kit buffer on dout; ibc from a bench source on its own supply | decision time, p_cmp_uw (the comparator's vdd alone, not the reference's 10 uA) |
| offset | bbamp on CH2 with quiet top plates (0.4 V through 1 kohm), loaded by cmp; iba and ibc from bench sources at gmref's tt outputs; arst released at 35 ns; threshold vcm +- r/2 through 10 kohm, r held at +40 mV to 100 ns, then ramped down at 1 mV a decision | vos_mv (r at the start of the first decision that fires); the run stops there |
| ref_loop | gmref from power-down on bench lo and lob through 50 ohm with clkgen's timing; ibl on lnta's PMOS diode, iba on bbamp's NMOS diode, ibc on an NMOS diode, each through an ammeter; a 0.5 uA step into the mirror's gate at 150 ns | output currents, settling, overshoot and the phase margin of a second-order loop with that overshoot |

The offset bench takes its bias from bench sources, not from gmref on 900 MHz clocks, which
cost two and a half times the run time; gmref's mismatch moves the bias currents, not the
offset. The ramp of 1 mV a decision is a seventh of the 7 mV sigma bound, and its range of +-40
mV is 5.7 sigma. A start higher than +40 mV left some samples' trip point up to 6 mV away for the
rest of the run.

cmp_first takes its inputs from bbamp's output common mode because in power-down that sits
near vdd and charges the signal tail's node, which a fixed vcm would not. Its rows start the
latch against the right answer (high with 0 and 20 mV, low with 60 mV), where a decision left
unresolved reads wrong.

ref_loop reads the margin from a step because the switched capacitor has no small-signal model
for an .ac probe.

## Command benches

The model's benches and the sequencer's are commands, not decks. Each model bench first runs
model/params.py, which simulates the blocks at its corner through signoff's header and
netlist (gmref's copy for the bench currents, lnta behind the port and L-match, the extracted
filter core, bbamp with the comparator as load, four comparator copies) and writes the model's
parameter file. The noise densities in it come from .noise and are estimates. The model then
runs on that file (build/model/wurx_sim, built by Verilator). The sequencer's benches have no
corners.

| bench | what it runs | figures |
|---|---|---|
| model_gain | the parameter runs, the model's settled gain at 5 MHz, and a 170 ns transistor run of lnta, the extracted core, clkgen and bbamp with the comparator as load, from the port with a -60 dBm carrier at 905 MHz, biased by bench currents from gmref's copy, frst and arst released at 2 ns; the 5 MHz amplitude of outp - outn is fitted to two-slot means over the last 16 slots | gain_model_db, gain_tr_db, error_db |
| ber | the parameter runs, then PRBS OOK at 100 kbps and -60 dBm, 40,000 bits for each sign of a 21 mV offset with the systematic step added, a random carrier phase for each bit, decisions counted after a 500 ns guard time | ber (the worse sign), ber_pos, ber_neg, errors, bits, slots_per_s |
| sensitivity | the parameter runs, then a bisection of the input power between -76 and -52 dBm in 6 steps (0.375 dB) of 5,000 bits a sign | sens_dbm |
| model_resp | the parameter runs, then the settled gain at 5 MHz and at fs/8 offset from the LO | fs8_rejection_db |
| seq_bench | seq with the model on the typical case file in Icarus: reset values, the slots of arst, frst, cen and valid, det with and without a carrier, en dropped and raised | failures |
| seq_reset | seq's RTL built with SYNTHESIS and its Yosys netlist on the kit's cell models in Icarus, from unknown and floating inputs | unknown_outputs |
| seq_flow | seq through the stock OpenROAD flow (flow/seq/), slack at the slow and fast Liberty with a 5 % derate | route_violations, slack_slow_ns, slack_fast_ns |
