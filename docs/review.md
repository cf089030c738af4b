# Review table

Each finding of the design review of the plan (the project's "Design review of the plan"), and
of the second review of the plan, with the bench, test or run that shows it handled, or open
with its reason. "Run at tt" means the bench was run at the typical corner only; the CI runs of
`signoff run` cover tt, ss and ff for every bench that has a row.

## First review (DR-1 to DR-15)

| ID | finding | shown by | status |
|---|---|---|---|
| DR-1 | gain set by unplanned leaks (Cp, lo/lob overlap, low Rf) | lnta_ac (rout_kohm, cout_ff), csf_leak (cp_ff, gp_us, gain to V1 and V2), clkgen_phases (lo_overlap_ps 0, lo_gap_ps); rx_carrier gain_db at every corner in CI | block benches run at tt, ss, ff (docs/blocks.md): Cp 26.5 fF, no overlap, Rf 300 kohm; gain 51.9 dB tt, 48.6 ff, 44.8 ss (open, pending); lnta Rout 36 kohm against 200 (open); model_gain open (no model yet) |
| DR-2 | a bare self-biased inverter's current moves six-fold | lnta_ac i_lnta_ua and gm_ms at tt, ss, ff (header mirrors the constant-gm reference) | with a fixed 10 uA: 44 / 36 / 46 uA, gm 0.95 / 0.91 / 0.80 mS (tt / ss / ff). Open: the reference itself moves 0.46x to 2.2x over the corners (bbamp_ac i_ibl_ua), which is the ss gain miss |
| DR-3 | arst released after frst stores an IF sample on CH2 | rtl/seq.sv releases arst at slot 8 while frst holds to slot 12; clkgen_phases prints t_arst_ns and t_frst_ns | order built and printed; the four-start-phase run at tt and ss is open (crossings, later work) |
| DR-4 | a slow ramp through the high-pass never fires | offset bench ramps the DC-coupled threshold from +80 mV down with arst released as seq does; tests/test_offset_measure.py plants +5 and -5 mV in front of the comparator, and -200 mV that never fires | built; sigma 5.34 mV over 30 samples at tt. The planted test finds the signs right and a comparator that never fires giving no figure, but 6.8 mV per planted 5 mV: a listed miss (cmp_threshold_weight), which the test keeps |
| DR-5 | sump/sumn named both CH2's top plates and the summing node | csf and bbamp port lists: sump/sumn are CH2's bottom plates, v2p/v2n stay inside csf | built |
| DR-6 | loop margin lowest with CH2's top plate floating | amp_stb prints the worst of floating, on CR and grounded | in CI at every corner |
| DR-7 | enable_to_valid could not fail | rx_quiet t_valid_ns = later of valid and outp - outn settled within 4 mV (CM within 1 %), sampled at mid-slot (measure/rx.py, tests/test_waves.py) | in CI at every corner; it does fail: 201.0 ns at ff (settling, not valid), pending |
| DR-8 | switch headroom at ss -40 C with the filter at mid-rail | filter common mode = lnta's output bias (NMOS Vgs); NMOS switches from vddd; csf_leak prints Ron at its corner | Ron run at ss; sf and fs crossings open |
| DR-9 | NMOS pairs starve at vdd/2 common mode at ss | vcm near 0.7 V from a Vgs + Vdsat replica, brought out; threshold = vcm +- 20 mV; cmp_time at ss with 1 mV overdrive | cmp_time run at ss; amp_stb and startup at ss in CI |
| DR-10 | pseudo-resistor from an unrelated reference moves 10 to 30 times | gate from a diode-connected replica on a reference current; bbamp_ac hp_khz | run at tt, ss, ff |
| DR-11 | gain ceiling near 55 dB (noise, Rice) | gain target 49 to 55 dB; rx_carrier gain_db | gain in CI; the ber bench and model (both sidebands, kT/C, Rice test) are open |
| DR-12 | floating TSPC nodes in power-down | clkgen forces every dynamic node with en low; power pd_ua at ff in CI; clkgen_phases pd_ua | clkgen 0.26 uA at ff with the clock running, 0.20 uA stopped (first cut's run); power pd_ua at ff in CI |
| DR-13 | clkgen power with the switch gates | power active_mw at tt in CI | in CI |
| DR-14 | comparator threshold pair missing from the offset budget | cmp pairs each sized for 3.3 mV sigma; offset over 30 seeds in CI | in CI |
| DR-15 | CI time | whole-circuit runs save only measured nodes; CI wall time in the README | recorded in the README |

## Second review of the plan

| ID | finding | shown by | status |
|---|---|---|---|
| R2-1 | a one's decaying filter and high-pass tail fires in the next zero, and a BER bench whose bits all end at the same IF phase can hide it (5 MHz x 10 us is a whole number of periods) | the ber bench (model) must randomise the carrier phase for each bit, and the model and datasheet define a guard time: a bit's decisions count only after the previous bit's tail has decayed | not built yet: the model and its ber bench are on the pending list with this rule |
