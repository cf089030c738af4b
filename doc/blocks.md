# Block benches

The block benches print design figures that no locked row judges. You run one with
`signoff sim signoff/wurx.toml BENCH --corner C`. The figures below come from such runs on
2026-12-21, on the schematic of each block except csf, which is its extraction from
build/layout/csf.gds wherever a bench contains it. Corners are tt (1.2 V, 27 C), ss (1.14 V,
-40 C, wcs passives) and ff (1.26 V, 85 C, bcs passives).

Decks with an operating point (lnta_ac, csf_leak, bbamp_ac, amp_stb) cannot bias themselves
from gmref, whose switched capacitor has no DC path. Each of them first runs a 60 ns transient
of a copy of gmref on bench clocks (benches/gmref_bias.inc), measures its output currents over
ten LO periods, and sets its bench current sources to those values before `op` and `ac`. bbamp_ac and
amp_stb also hold the amplifier in reset during that transient, sweep arst down to carry the
working point out of reset, and give no figures if a summing node ends more than 2 mV off its
output.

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

lnta is a cascoded inverter whose two gates are biased through 100 kohm of rhigh each from
cascoded replicas on ibl: the NMOS replica at two thirds of Mn and Mnc, the PMOS replica at full
size. The inverter's currents are set by those replicas (In about 2.2 ibl, Ip about 1.45 ibl), and
the output's common mode is held by a loop of its own: a PMOS pair compares out with 0.55 of the
PMOS replica's gate (0.33 V at ss, 0.46 V at tt, 0.57 V at ff) and drives a PMOS trim behind the
PMOS cascode, which supplies In - Ip. The output is the loop's only slow pole. While frst is high
both gates are tied to their replicas, which settle within about 40 ns of en. A boost PMOS into
the PMOS cascode's source charges the filter's common mode from 0 V at enable and is off at the
working point.

lnta_loop places the filter's common-mode capacitance, 1.8 pF averaged over the commutation, on
lnta's output and takes the loop gain as lnta's output admittance over s x 1.8 pF (the node's
characteristic equation is Y + s C = 0). Its 1 uA step into out must settle within 1 % in 1 us,
or the bench gives no figures. lnta_ac's sat_margin_mv is the smallest Vds - Vdsat of Mn, Mnc,
Mpc and Mp from PSP's own vdss at the operating point. The figures below come from `signoff sim`
runs of commit 9d90444's design on 2026-12-21; the crossings are in doc/crossings.md.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| lnta_ac | i_lnta_ua, with its replicas, biases and loop | 130.6 | 89.3 | 169.1 |
| lnta_ac | gm_ms at 900 MHz | 0.813 | 0.695 | 0.951 |
| lnta_ac | rout_kohm (target 100) | 148.5 | 230.8 | **89.4** |
| lnta_ac | vout_dc (the filter's common mode) | 0.456 | 0.331 | 0.569 |
| lnta_ac | sat_margin_mv | 75.8 | 24.3 | 65.2 |
| lnta_loop | pm_deg, out's loop against 1.8 pF | 64.8 | 62.8 | PMFF |
| lnta_loop | ugf_mhz | 8.25 | 7.39 | UGFFF |
| lnta_loop | overshoot_pct / settle_ns of a 1 uA step | 6.3 / 77.2 | 9.0 / 86.7 | STEPFF |
| startup | t_lnta_ns | 54.4 | 82.2 | 31.1 |
| csf_leak | gain_v2_db, the mirrored drawing's extraction, present lnta | 33.25 | 31.75 | 34.49 |
| csf_leak | cp_ff | 21.1 | 20.6 | 22.3 |
| csf_leak | gain_v2_db, schematic csf, input NMOS at L = 0.13 um | 33.65 | 31.75 | 32.61 |
| csf_leak | gain_v2_db, the mirrored drawing's extraction, the earlier lnta (input NMOS at L = 0.18 um) | 33.21 | 32.25 | 31.69 |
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
| amp_stb | pm_deg / pm_cm_deg (one-copy deck) | 78.4 / 63.5 | 84.1 / 73.0 | 74.6 / 52.5 |

## Comparator

cmp is a double-tail comparator clocked by ckc. The signal pair and the threshold pair each sit
on their own current-source tail mirrored from ibc. inp and vthn discharge fa while inn and vthp
discharge fb, so dout fires when inp - inn exceeds vthp - vthn. Every input gate sees the same
10 kohm and 100 fF, on the threshold pins through the chip's own feed. The latch runs on a
clocked PMOS tail of its own and reaches the SR latch through buffers.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| cmp_time | t_dec_ns, 0.76 mV of effective overdrive | 1.85 | 1.94 | 1.89 |
| cmp_time | p_cmp_uw on vdd at 225 MHz (the 10 uA bias adds 12 uW at tt) | 48.5 | 38.6 | 64.2 |
| tests/test_offset_measure.py | threshold shift for a planted +5 / -5 mV, mV | +5.08 / -5.08 | +5.04 / -5.08 | +5.04 / -5.08 |
| cmp_first | the signal / threshold tail node at the first ckc rise after cen, 0 mV in, V | 0.990 / 0.634 | 0.993 / 0.618 | 0.912 / 0.652 |
| cmp_first | first decision after cen wrong, 0 / 20 / 60 mV in (not marked by valid) | 0 / 0 / 1 | 0 / 0 / 1 | 0 / 0 / 0 |
| cmp_first | marked decisions among the first four, of them wrong; det wrong | 3, 0; 0 | 3, 0; 0 | 3, 0; 0 |

The cmp_first figures come from the clean-clone CI of commit dc6d67e. In power-down bbamp's
outputs sit near vdd, so the signal tail node starts near 1.0 V against 0.4 to 0.5 V a slot
after a decision, and the first decision after an idle is the slowest. valid leaves it unread
(Sequencer).

## Clock generator

clkgen makes every clock of the macro from the 1.8 GHz bench clock clk, on sg13_lv devices at
l = 0.13 um unless a device says otherwise. Its outputs are below.

| output | what it is |
|---|---|
| lo, lob | 900 MHz commutation phases, break before make |
| ia, ib | integrate phases, CRa in even slots and CRb in odd slots |
| da, db, ra, rb | dump (first half slot) and reset (second half slot) of the capacitor not integrating |
| clk8 | slot clock, high in the first half slot and rising at slot start |
| ckc | comparator clock, high in the second half slot while cen is high |

A latch-based gate passes only whole clk pulses. Its SR latch is set only while clk is low
and en is high, and cleared only while clk is low and en is low, so the gated clock gclk = clk
AND L starts and stops on whole pulses. With en low the latch and the gating NAND are held
statically, and the running bench clock then moves only gate charge.

A TSPC toggle flip-flop (k0) gives lo, and a twin TSPC flip-flop fed with !k0 gives lob on the
same gclk edge, with matched loads. Each drives an identical six-stage chain. Two inverters
early in each chain place lo's fall against the integrate phases' fall. The last stage has
equal NMOS and PMOS widths, so each output falls faster than the other rises and lo and lob
cross below mid-rail. Both switches are then off for about 17 ps at 0.6 V at tt, about twice
the gaps' mismatch sigma, which makes the filter's P/N step far less sensitive to the two
chains' mismatch (Design notes, csf section, item 3). At ff that time is only 6.6 ps.

A self-correcting divide-by-8 runs from the same edges. k1 toggles every lo period, clocked
from lob's flip-flop, and a two-bit binary counter of H (half slot) and P (slot parity) on gclk
steps on the edge that ends every second lo period. Every state lies on the one cycle, so the
counter cannot lock up.

Six rotation phases come from two cross-coupled NAND3 pairs, one on P and one on H. A NAND of
a pair falls only after its twin has risen, so a phase is released only once the phase it
follows is off, with a gap of about one and a half gate delays. clk8 is !H. ckc is H AND cen,
with cen latched in the first half slot so that the gate cannot glitch.

Every flip-flop is a nine-device TSPC stage (Yuan-Svensson) that gives q = !d at ck rising.
rst is high and enx low while en is low. Each of the three reset flavours below forces the
values that d and q hold in reset, so that no device fights another.

| flavour | d, q in reset | forced nodes | used for |
|---|---|---|---|
| cg_tspc_a | 0, 0 | x high, q low, q's pull-up opened by a series PMOS | k0, k1 |
| cg_tspc_b | 1, 0 | x low, y high, q low | H, P |
| cg_tspc_cs | 0, 1 | x high, q high | lob's flip-flop, with cg_tspc_a's output stage so that lo and lob match |

The counter's next state is H' = H xor (k0 and k1) and P' = P xor (k0 and k1 and H). The
flip-flops invert, so each OAI22 multiplexer gives !H' (or !P') from k0b and kcb, which is k0
rebuilt from qlb, one gate from the flip-flops. Both selects are low in reset, so H and P do not
step on the first edge.

The rotation phases decode from n_ia and n_ib (the pair on P) and m_d and m_r (the pair on H) as
ia = !n_ia, ib = !n_ib, da = !(n_ib or m_d), db = !(n_ia or m_d), ra = !(n_ib or m_r) and
rb = !(n_ia or m_r). Every NAND also takes open, so each phase is parked low while the gate is
shut.

With en low (DR-12) every TSPC node is forced statically, the counter sits in state 0, and
lo, lob, the six phases, clk8 and ckc are parked low. Slot 0 after en starts when the gate
opens, up to half a Ts before the first gclk edge and with a partial lob pulse until that
edge, so it is one Ts short. Every later slot holds four lo and four lob pulses.

The figures below are clkgen_phases on the schematic, on its estimated switch loads (lo and lob
15 fF, ia to db 12 fF, ra and rb 8 fF). The first column at each corner is the previous last
stage (wn 2.3 um, wp 4.3 um), the second the present one (3.5 um each).

| figure | target | tt, previous | tt | ss, previous | ss | ff, previous | ff |
|---|---|---|---|---|---|---|---|
| lo_duty_pct | 47 to 53 | 49.5 | 48.2 | 49.0 | 47.3 | 50.1 | 49.0 |
| lo_gap_ps, both off at 0.75 V | <= 10 | 18.6 | 33.6 | 32.4 | 51.4 | 6.8 | 19.2 |
| lo_gap_low_ps, shortest both off at 0.6 V | | 1.9 | 16.6 | 10.4 | 29.0 | -5.8 | 6.6 |
| lo_overlap_ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| phase_gap_min_ps to phase_gap_max_ps | 50 to 100 | 64.4 to 85.7 | 64.4 to 85.6 | 85.9 to 115.2 | 85.9 to 115.2 | 49.7 to 67.9 | 49.7 to 67.9 |
| slot_lo_skew_ps | | -18.9 | -12.7 | -28.0 | -20.4 | -16.2 | -10.8 |
| p_clkgen_uw | 400 | 438 | 442 | 381 | 386 | 505 | 510 |
| pd_ua | | 0.004 | 0.004 | 0.013 | 0.013 | 0.26 | 0.25 |

The lo/lob gap is now wider than the 10 ps target at every corner on purpose, because the
both-off time at 0.6 V keeps the P/N step small under mismatch. It costs no gain. csf_leak, run
by hand with its bench lo and lob both off for 19, 32 and 9 ps at mid-swing, gives 33.32, 32.30
and 31.85 dB at tt, ss and ff against 33.21, 32.25 and 31.69 with no gap. The power at tt and ff and the phase gaps
at ss and ff also stay outside their targets. The crossings in doc/crossings.md were run on the
previous last stage.

### Where lo falls at the slot edge

The rotating capacitor leaves CH1 when ia or ib falls, and lo's switch puts its own gate
charge on whichever CH1 side it connects. The two CH1 sides then differ by a square wave at the
LO rate, +0.8 and -3.3 mV at tt, so where the slot edge falls in the LO cycle sets a P/N step
on V2. XLX1 and XLX2 set that point. csf_quiet (lnta, the extracted csf core, clkgen and seq,
summing nodes held) gives the step on V2, averaged from 80 to 120 ns, for each timing tried.
The first two rows are `signoff sim` runs. The others were run by hand on the same deck,
lengthened to 130 ns, with the clock generator swapped; the kept timing gave the same figures
both ways.

| clkgen | ia and ib falling against lo, ps at tt | v2_mv tt | v2_mv ss | v2_mv ff |
|---|---|---|---|---|
| first cut (XLX at 0.2 um) | -44, -4 | -0.025 | -0.507 | -0.519 |
| XLX at 0.13 um (kept) | -7, +38 | +0.256 | -0.353 | -0.409 |
| no XLX stages | +45, +87 | +0.332 | -0.474 | -1.002 |
| twin P flip-flop, XLX at 0.2 um | -33, -27 | -0.068 | -0.832 | -0.534 |
| twin P flip-flop, XLX at 0.13 um | | | -0.655 | -0.389 |

The step moves by about 0.0075 mV a picosecond at tt, but at ss and ff it never rises above
about -0.35 and -0.39 mV for any timing tried, so no position of lo's edge clears all three
corners. The twin P flip-flop (p and its complement from two flip-flops on the same edge, so
that ia and ib fall together) brought ia and ib within 6 ps of each other. V2 still alternated
by about 0.45 mV between CRa's and CRb's slots, so that alternation does not come from their
timing. It was not kept, since it made ss worse at either lo timing.

The whole circuit (rx_quiet, schematic blocks and the extracted core, `signoff sim`) gives the
figures below with the kept timing, against the CI run with the first cut.

| rx_quiet | tt, CI | tt | ss, CI | ss | ff, CI | ff |
|---|---|---|---|---|---|---|
| drift_mv (at most 2) | 2.59 | 0.65 | 4.55 | 3.51 | 4.16 | 2.24 |
| false_fires | 0 | 0 | 0 | 1 | 0 | 0 |
| t_valid_ns (at most 200) | 112.8 | 112.8 | 110.9 | 110.9 | 112.1 | 112.1 |

In the whole circuit at tt, outp - outn sits about 2.5 mV (0.3 mV referred to V2) below what
csf_quiet predicts, and alternates by about 0.4 mV from slot to slot. The false fire at ss is not the
step. The comparator's output latch has no reset, came out of the start-up undecided and
settled high, and at ss the first decision after cen reached dout about 1 ns after the clk8
edge at which seq reads it, so seq took the stale high as the first valid decision.

## Drawn filter core

`signoff run signoff/csf.toml` gives DRC 0 errors and an LVS match. The core is 59.3 x 65.5 um
(csf.area_um2 3882), P in the left half of a 6 x 4 MIM array and N as its mirror image. The
pole ratios of the extraction, worst of 10 mismatch samples, are within 0.866 % at tt (a1
0.8831 to 0.8833, a2 0.4957 to 0.4962), 0.875 % at ss and 0.998 % at ff. signoff's run judges
the row at tt, and ss and ff were run with `signoff sim signoff/csf.toml csf_poles --corner ss
--samples 10` (and ff). csf_quiet, the filter's P/N step with no carrier, gave +0.256 mV on
v2 at tt, -0.353 at ss and -0.409 at ff on the extraction, with clkgen's lo timing of attempt 3
(-0.025 mV at tt before it). With the present lnta it gives +0.15, -0.17 and -0.64, and
with clkgen's present last stage +0.54, -0.20 and +0.33.

With mismatch, csf_quiet at tt (`signoff sim signoff/wurx.toml csf_quiet --corner tt --samples
8 -j 3`) gives the step below, for clkgen's previous and present last stage. With the previous
one the spread came from the lo/lob skew of clkgen's two chains (Design notes, csf section,
item 3). With the present one the step's nominal value is +0.54 mV at tt, and samples 4 and 6
stay at +0.86 and +0.96 mV with clkgen's mismatch turned off.

| sample | none | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| v2_mv, previous last stage | +0.15 | -2.65 | +0.79 | +1.73 | +0.69 | +0.29 | +1.36 | -0.56 | +0.09 |
| v2_mv, present last stage | +0.54 | -0.06 | +0.49 | +0.69 | +1.05 | +0.18 | +1.20 | +0.57 | +0.29 |
| v2_mv at ff, previous last stage | -0.64 | -7.07 | +1.93 | +4.87 | -2.84 | +1.90 | +3.30 | -3.91 | +1.07 |
| v2_mv at ff, present last stage | +0.33 | -2.89 | +1.34 | +2.56 | -0.14 | +0.97 | +2.60 | -1.04 | +0.82 |

The ff rows are `signoff sim ... --corner ff --samples 8 -j 3`, the previous last stage rerun by
hand on the same decks. At ff the both-off time at 0.6 V is only 6.6 ps, so the step still
follows the chains' mismatch there (1.74 mV rms about the nominal value, against 3.85 before).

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
| valid rises | 26 | det reads from the second decision after cen on |

det samples the comparator's held decision dec at clk8's fall, where ckc rises for the next
decision, so the decision it reads was made in the second half of the slot before and has had
half a slot to settle. det is set by the first valid decision that fires and holds until en
falls. The first decision after cen is made but not read. After an idle from power-down the
comparator's tail nodes start far from their working point, and at ss that decision can
outlast its half slot and leave the output latch in the earlier active period's state.
