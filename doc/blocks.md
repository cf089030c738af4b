# Block benches

The block benches print design figures that no locked row judges. You run one with
`signoff sim signoff/wurx.toml BENCH --corner C`. The figures below come from such runs on
2026-12-21, on the schematic of each block except csf, which is its extraction from
build/layout/csf.gds wherever a bench contains it. Corners are tt (1.2 V, 27 C), ss (1.14 V,
-40 C, wcs passives) and ff (1.26 V, 85 C, bcs passives).

Decks with an operating point (lnta_ac, csf_leak, bbamp_ac, amp_stb) cannot bias themselves
from gmref, whose switched capacitor has no DC path. Each of them first runs a 60 ns transient
of a copy of gmref on bench clocks (benches/gmref_bias.inc), measures its output currents over
ten LO periods, and sets its bench current sources to those values before `op` and `ac`.

## Reference (gmref)

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| ref_loop | ibl / iba / ibc, uA | 12.00 / 10.13 / 10.12 | 8.43 / 7.80 / 7.78 | 15.13 / 11.89 / 11.88 |
| ref_loop | t_ref_ns, ibl within 1 % from en | 20.0 | 14.4 | 18.9 |
| ref_loop | overshoot of a 0.5 uA step into pb, % | 0 | 0 | 0 |
| ref_loop | pm_deg (76 is printed for no overshoot, a lower bound) | >= 76 | >= 76 | >= 76 |
| ref_loop | pd_ref_ua, power-down | 0.006 | 0.00003 | 0.284 |
| bbamp_ac | i_ref_ua, supply current with its outputs | 45.0 | 35.4 | 52.5 |

## Transconductor and filter

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| lnta_ac | i_lnta_ua | 52.8 | 31.4 | 69.0 |
| lnta_ac | gm_ms at 900 MHz | 1.094 | 0.836 | 1.006 |
| csf_leak | gain_v2_db, port incident voltage to V2 at 5 MHz, schematic csf | 33.65 | 31.75 | 32.61 |
| csf_leak | gain_v2_db, the first (interleaved) drawing's extraction, lnta on a fixed 10 uA | 31.84 | 31.98 | |

## Amplifier

The bbamp_ac rows come from the schematic, run with signoff sim on 2026-12-21. The deck holds
the amplifier in reset while the reference's copy runs, sweeps arst down to 0 V to carry that
point out of reset, starts Newton from it, and refuses a point whose summing node sits more than
2 mV off its output.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| bbamp_ac | gain_db at 5 MHz (CH2/Cf) | 17.47 | 17.38 | 17.53 |
| bbamp_ac | hp_khz (window 50 to 500) | 185 | 106 | 261 |
| bbamp_ac | bw_mhz, closed loop | 24.9 | 22.7 | 26.9 |
| bbamp_ac | i_bbamp_ua, iba not included | 88.5 | 68.1 | 104.3 |
| bbamp_ac | vcm_v | 0.712 | 0.816 | 0.614 |
| bbamp_ac | sum_err_mv, summing node to output | 0.07 | 0.05 | 0.68 |
| amp_stb | pm_deg / pm_cm_deg | 78.6 / 63.5 | 84.3 / 73.0 | 74.6 / 52.5 |

## Comparator

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| cmp_time | t_dec_ns, 0.76 mV of effective overdrive | 1.85 | 1.94 | 1.89 |
| cmp_time | p_cmp_uw on vdd at 225 MHz (the 10 uA bias adds 12 uW at tt) | 48.5 | 38.6 | 64.2 |
| tests/test_offset_measure.py | threshold shift for a planted +5 / -5 mV, mV | +5.08 / -5.08 | +5.04 / -5.08 | +5.04 / -5.08 |

## Clock generator

The clock generator has not changed since the first cut. Its figures at tt are lo_duty_pct 49.9,
lo_gap_ps 14.3 (at most 10: open), lo_overlap_ps 0, phase gaps 64.4 to 85.7 ps, p_clkgen_uw 440
with the estimated switch loads, and pd_ua 0.004. Its first cut was run at ss and ff as well:
lo_gap_ps 28.8 (ss) and 3.6 (ff), no overlap, phase gaps 85.9 to 115.2 ps (ss) and 49.6 to
67.9 ps (ff). The crossings are in doc/crossings.md.

## Drawn filter core

`signoff run signoff/csf.toml` gives DRC 0 errors and an LVS match. The core is 59.3 x 65.5 um
(csf.area_um2 3882), P in the left half of a 6 x 4 MIM array and N as its mirror image. The
pole ratios of the extraction, worst of 10 mismatch samples, are within 0.866 % at tt (a1
0.8831 to 0.8833, a2 0.4957 to 0.4962), 0.875 % at ss and 0.998 % at ff. signoff's run judges
the row at tt, and ss and ff were run with `signoff sim signoff/csf.toml csf_poles --corner ss
--samples 10` (and ff). csf_quiet, the filter's P/N step with no carrier, gives -0.025 mV on
v2 at tt on the extraction.

![the drawn filter core](csf_layout.png)

## Sequencer

seq (rtl/seq.sv) runs on clk8, which rises at the start of every slot (fs/8). Its counts are in
slots from en rising and were set from the slow corner.

| event | slot | state |
|---|---|---|
| en low | any | asynchronous reset: frst = arst = 1, cen = valid = det = 0 |
| en released | 2 | through a two-flop synchroniser |
| arst falls | 8 | frst still holds the filter at P = N (DR-3) |
| frst falls | 12 | the filter starts integrating |
| cen rises | 24 | the comparator's clock is enabled |
| valid rises | 25 | with the first decision made while cen was high |

The comparator's held decision dec is sampled at clk8 rising, so the decision sampled at an
edge was made in the slot before it. det is set by the first valid decision that fires and
holds until en falls.
