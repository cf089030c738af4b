# Block benches: figures

Figures printed by the block benches (no rows: design figures for the review table), each run
with `signoff sim signoff/wurx.toml BENCH --corner C` on the netlists of this commit, schematic
(no layout yet), on 2026-12-20. lnta_ac and csf_leak sink a fixed 10 uA from ibl in place of the
reference (bench stand-in); in the chip the reference's current moves with the corner (bbamp_ac's
i_ibl_ua). csf_leak's clocks are bench pulse sources with 30 to 50 ps edges, its CH2 bottom
plates a bench DC source at 0.7 V for the amplifier's virtual ground.

| bench | figure | tt | ss | ff | note |
|---|---|---|---|---|---|
| lnta_ac | i_lnta_ua | 44.3 | 35.7 | 46.1 | DR-2: forced by the header, not the self-bias |
| lnta_ac | gm_ms at 900 MHz | 0.953 | 0.911 | 0.800 | DR-2 |
| lnta_ac | rout_kohm at 900 MHz | 35.8 | 51.0 | 25.0 | target 200: open (design notes) |
| lnta_ac | cout_ff | 19.4 | 18.5 | 20.3 | DR-1 |
| lnta_ac | vout_dc, V (filter common mode) | 0.435 | 0.517 | 0.344 | DR-8 |
| lnta_ac | rfin_gain_db, port incident to rfin | 16.9 | 16.6 | 17.0 | the L-match |
| csf_leak | cp_ff, whole commutated node | 26.5 | 25.5 | 27.4 | DR-1: target 30 |
| csf_leak | gp_us = 2 fLO Cp | 47.7 | 45.9 | 49.4 | DR-1 |
| csf_leak | ron_lo_ohm | 816 | 6873 | 403 | DR-8 |
| csf_leak | ron_rot_ohm | 584 | 4621 | 294 | DR-8 |
| csf_leak | gain_v2_db, port incident to V2 at 5 MHz | 32.3 | 31.7 | 31.3 | DR-1 |
| bbamp_ac | gain_db at 5 MHz (CH2/Cf) | 17.49 | 17.33 | 17.56 | |
| bbamp_ac | hp_khz | 196 | 80 | 427 | DR-10: window 50 to 500 |
| bbamp_ac | bw_mhz, closed loop | 24.9 | 17.0 | 35.2 | |
| bbamp_ac | i_bbamp_ua (reference included) | 106 | 50 | 230 | budget 150: open at ff |
| bbamp_ac | i_ibl_ua, reference into lnta | 11.5 | 5.3 | 24.6 | |
| bbamp_ac | vcm_v | 0.702 | 0.760 | 0.725 | DR-9 |
| cmp_time | t_dec_ns, 1 mV overdrive | 1.07 | 1.35 | 0.96 | DR-9: within 2.2 at ss |
| cmp_time | p_cmp_uw at 225 MHz | 44.5 | 36.0 | 54.9 | budget about 40 |
| amp_stb | pm_deg, worst of floating / on CR / grounded | 78.5 | | | the row runs at every corner in CI |
| amp_stb | pm_cm_deg | 62.5 | | | |
| clkgen_phases | lo_duty_pct | 49.9 | | | 50 +- 3 |
| clkgen_phases | lo_gap_ps, both below 0.75 V | 14.3 | | | at most 10: open (design notes) |
| clkgen_phases | lo_overlap_ps, both above 0.75 V | 0 | | | never |
| clkgen_phases | phase_gap_min_ps / max | 64.4 / 85.7 | | | 50 to 100 |
| clkgen_phases | t_arst_ns / t_frst_ns / t_cen_ns from en | 35.0 / 52.8 / 106.2 | | | slots 8, 12, 24 (DR-3) |
| clkgen_phases | p_clkgen_uw, estimated switch loads | 440 | | | budget 400: open |
| clkgen_phases | pd_ua, en low, clock running | 0.004 (magnitude) | | | DR-12 |

clkgen_phases at ss and ff was run on the first cut only (its author's runs, with the same
netlist less comments and one unused subcircuit): lo_gap_ps 28.8 (ss) and 3.6 (ff), no overlap,
phase gaps 85.9 to 115.2 ps (ss) and 49.6 to 67.9 ps (ff), pd 0.26 uA at ff with the clock
running and 0.20 uA with it stopped. amp_stb at ss and ff, and the blocks' rows, run in CI.
