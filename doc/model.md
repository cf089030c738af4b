# Receiver model

The real-number model (`model/wurx_model.sv`) computes the receiver once a slot of 8/fs
(4.44 ns), on clk8, from its parameter file. Nothing is stepped at RF. The windowed
integration of the eight packets of a slot is a closed form for a carrier at any frequency,
so a slot costs one complex multiply for the signal, a few Gaussian draws for the noise and
the filter's state updates. It runs in Icarus (-g2012) and in Verilator, and both draw the
same noise for the same seed.

The module's ports are those that the sequencer's testbench instantiates:

| port | direction | meaning |
|---|---|---|
| clk8 | in | slot clock, rising at the slot's start |
| en, frst, arst, cen | in | enable, filter reset, amplifier reset, comparator enable (seq's outputs) |
| rf_amp_v | in, real | incident peak voltage at the port (316.2e-6 at -60 dBm), 0 for no carrier |
| rf_if_hz | in, real | the carrier's offset from the LO |
| rf_phase_rad | in, real | the carrier's phase at the start of its first slot |
| vos_v | in, real | an added offset at the comparator input (the testbench's +-21 mV) |
| dout | out | the slot's decision while cen is high, else 0 |
| vdiff_v | out, real | outp - outn at the slot's decision |

The model evaluates each slot at clk8's fall. seq's outputs for the slot are settled there,
and the comparator decides in the second half of the slot, so seq samples the decision at
the next rising edge, as in the circuit. The carrier inputs are also read at the fall, so an
OOK burst starts and stops on slot edges. A bit at 100 kbps is exactly 2250 slots.

## Equations

Every voltage below is differential (P - N). The incident voltage reaches lnta's gate through
the source, the L-match and lnta's input admittance, at the carrier's frequency f:

    H_in = 2 / (1 + (R_src + R_L + j w L) (G_in + j w (C_m + C_in)))

and lnta turns it into a current I = gm H_in V_inc.

**Windowed integration and FIR.** Packet n of a slot (n = 0 to 7, Ts = 1/fs long) goes to P
while lo is high (n even) and to N while lob is high, onto CH1 + CR of that side. Its
contribution to V1 at the slot's end is

    (-1)^n d^(7-n) e^(j w n Ts) (e^(j w Ts) - e^(-g Ts)) / (g + j w) / (CH1 + CR)

with the leak rate g = (1/(2 Rout) + 2 t_ov f_LO / Ron) / (CH1 + CR) and the decay a packet
d = (1 - Cp / (CH1 + CR + Cp)) e^(-g Ts). The factor 1 - Cp/(...) is the commutated node's
capacitance, which arrives from the other side at every lo/lob edge (Gp = 2 f_LO Cp). The
sum K of the eight terms is computed once for each carrier offset. A slot then adds
Re(I K p_k) to V1, where the phasor p_k is turned by e^(j 2 pi f_IF 8 Ts) each slot. With
no leak K reduces to Ts sinc(f Ts) times sin(8 pi f_IF Ts) / sin(pi f_IF Ts), the sinc and
the FIR of N = 8 of the reference paper ("A Flexible Low-Cost Discrete-Time Wake-up Receiver
for LoRaWAN Applications", sections II.A and II.B).

**IIR 1 and IIR 2.** At the slot's start the reset rotating capacitor joins CH1, and at its
end it leaves with V1. In the same slot the other capacitor dumps into CH2:

    V1[k] = a1 d^8 V1[k-1] + Re(I K p_k),      a1 = CH1 / (CH1 + CR)
    V2[k] = a2 V2[k-1] + (1 - a2) V1[k-1],    a2 = CH2 / (CH2 + CR)

**bbamp.** V2 steps once a slot, so the amplifier is taken as its exact response to steps.
The high-pass acts on each step, y_hp[k] = a_hp y_hp[k-1] + A (V2[k] - V2[k-1]) with
a_hp = e^(-2 pi f_hp 8 Ts). The closed-loop pole b = e^(-2 pi f_bw t) is applied with t = half a
slot to the decision and with t = a slot to the next step. While arst is high the output and
the high-pass are held at zero, and V2 at the release is what the amplifier starts from.

**Comparator.** A decision fires when vdiff + cmp_vos_v + vos_v + noise > 40 mV x thr_weight.

**Resets.** frst holds V1, V2 and the rotating capacitor at P = N. en low discharges every
history capacitor and clears the amplifier, the phasor and dout.

**Noise.** All terms are Gaussian, drawn once a slot from the module's own SplitMix64 stream
(`+seed=N`, default 1), by the polar method.

| source | how it enters | variance |
|---|---|---|
| lnta's output noise current, white near the LO at in_noise_a2hz (one-sided) | on V1, both sidebands folded by the commutation | (2/pi)^2 S Ts sum of d^(2(7-n)) / (CH1 + CR)^2 |
| kT/C of CR's reset to its twin | on V1 as it joins CH1 | (1 - a1)^2 2kT/CR, decayed over the slot |
| kT/C of CR leaving CH1 | on CR, and its charge taken from CH1 (CR/CH1 of it in volts) | 2kT CH1 / (CR (CH1 + CR)) |
| kT/C of CR leaving CH2 | on V2 | 2kT CR / (CH2 (CR + CH2)) |
| bbamp, amp_noise_v2hz at its output | a first-order process with the closed-loop pole | amp_noise_v2hz pi/2 f_bw |
| comparator | at each decision | cmp_noise_v^2 |

The charge that CR takes as it leaves CH1 is one draw, added to CR and taken from CH1, so its
two effects stay correlated. Drawing them apart was tried and raised the kT/C noise at the
comparator input by 4.6 % (1.545 against 1.478 mV rms). Noise at odd harmonics of the LO is
not in the model. White noise there would add about 23 % to the input noise power.

## Parameters

A parameter file holds one `name = value` per line in SI units, and `#` starts a comment. A
missing, unknown or repeated name, a value that does not parse, or a value with no physical
meaning (a negative capacitor, for example) stops the model with a message that names the file
and the line or name. `tests/cases/model_params_tt.txt` holds typical values from the block
benches (the Block benches page) and from the L-match. The figures that are estimates are
marked there.

| name | meaning | typical | source |
|---|---|---|---|
| fs_hz, if_ref_hz | sampling rate, the carrier offset of the gain figure | 1.8e9, 5e6 | |
| src_ohm, lm_h, lm_ohm, lm_c_f | source and off-macro L-match | 50, 42 nH, 15.83, 0.61 pF | benches/lmatch.inc |
| cin_f, gin_s | lnta's input admittance near 900 MHz | 74 fF, 58.8 uS | Benches, section Whole circuit |
| gm_s, rout_ohm | lnta's transconductance from rfin and output resistance | 0.978 mS, 37.9 kohm | lnta_ac (gm from the gate times the gate's 0.926 of rfin) |
| cp_f | the commutated node's capacitance | 27.3 fF | csf_leak (sf, fs) |
| ron_ohm, lo_overlap_s | lo switch Ron, lo/lob overlap | 800 ohm, 0 | csf, clkgen_phases |
| ch1_f, cr_f, ch2_f | filter capacitors per side | 800, 100, 100 fF | drawn values, estimate |
| amp_gain, amp_hp_hz, amp_bw_hz | bbamp's mid-band gain, high-pass, closed-loop pole | 7.62, 185 kHz, 24.9 MHz | bbamp_ac |
| thr_weight | threshold pair's weight | 0.984 | the planted 5 mV test |
| cmp_vos_v, step_v | systematic offset, quiet step at the comparator input | 0, 1.2 mV | estimate, rx_quiet |
| in_noise_a2hz | lnta's output noise density near 905 MHz | 5e-23 A^2/Hz | estimate |
| amp_noise_v2hz | bbamp's differential output noise density | 2e-14 V^2/Hz | estimate |
| cmp_noise_v | comparator noise, rms a decision | 0.5 mV | estimate |
| temp_k | temperature | 300.15 K | |

The noise figures of the typical case file are hand estimates, not simulations. Files made
from block simulations take them from .noise runs, which are estimates too, because
ngspice's devices are silent in a transient and it has no periodic noise analysis.

## Running the model

`make model` (part of `make build`) builds `build/model/wurx_sim` with Verilator (one thread,
-O3) and `build/model/wurx_sim.vvp` with Icarus from the same sources. You run it as

    build/model/wurx_sim +params=FILE +mode=MODE [+seed=N] [mode options]

and it prints `name = number` lines. A failure exits with a non-zero status.

| mode | options (default) | prints |
|---|---|---|
| gain | +if_hz (if_ref_hz), +dbm (-60), +settle_us (20) | gain_db, port to outp - outn, and gain_v2_db, port to CH2, from a sine fit over 40 IF periods after settling |
| ber | +dbm (-60), +bits (40000), +vos (0.021), +guard_ns (500) | ber (the worse sign), ber_pos, ber_neg, errors, bits, each sign's errors and bits, stopped_early_pos and stopped_early_neg, offset_v, guard_ns |
| sens | +bits (5000 a sign a step), +steps (8), +low_dbm (-76), +high_dbm (-52) | sens_dbm, the passing end of the last bracket |
| resp | +drive_v (0.1) | gain_db at if_ref_hz, fs8_rejection_db |
| trace | +slots (20000), +carrier (1), +dbm, +vos, +if_hz, +file, +burst_slots | slots, decisions, fires, upcrossings, vdiff_rms_v, and with +burst_slots the tone's peak and the tail after the guard |

The Verilator build also prints slots_per_s.

**ber.** The receiver is enabled, released as seq releases it, and left quiet for one bit.
Bits of a PRBS-15 OOK pattern at 100 kbps follow. A one-bit is the carrier at +dbm with its
phase drawn at random for each bit. A bit reads one when any decision after the guard time
fires. Each sign of the offset runs its own bits. The systematic offset cmp_vos_v and the
step step_v are added in the direction that hurts that sign (towards firing for +, away for
-), and thr_weight, as the file gives it, scales the 40 mV threshold on both signs. A sign
stops early once its errors exceed 1e-3 of its bits, since its ratio is then above the limit
whatever follows, and prints that it stopped.

**sens.** A bisection between -76 and -52 dBm, eight steps at 5000 bits a sign, gives the
input power to within 0.1 dB. With 5000 bits a step, a point near the limit rests on about
five errors, so the answer is good to a few tenths of a dB.

**resp.** The fs/8 rejection compares V2's settled response to a tone at fs/8 offset (which
lands at DC once a slot, so it is the magnitude over two phases 90 degrees apart) with V2's
response at if_ref_hz, the input network included at both frequencies. The amplifier's
high-pass would remove that DC, so it is compared ahead of bbamp. The model is linear, and
resp drives 0.1 V so that its noise does not reach the figure.

### Guard time

A decision is counted only 500 ns after a bit starts. The previous bit's filter tail (V1
falls to about 0.66 of itself each slot with the typical leaks) is then gone. What remains is bbamp's
high-pass tail. When a bit of carrier stops, the high-pass holds about f_hp/f_IF of the tone,
which decays with its 0.86 us time constant at tt. `+mode=trace +burst_slots=N` on the typical
case file with the noise off, over eight stop phases, gave these tails as a fraction of the
tone's peak:

| guard, ns | 50 | 100 | 200 | 300 | 500 | 1000 |
|---|---|---|---|---|---|---|
| largest tail after the guard, % of the tone | 3.5 | 3.5 | 3.1 | 2.8 | 2.2 | 1.2 |

At 500 ns the tail is below 2.3 % of the tone (2.8 mV at 52 dB), against the 17 mV that is left
of the threshold with the +21 mV offset. A longer guard would take decisions away from the
one-bits for little gain.

## Results

All figures below come from the model on `tests/cases/model_params_tt.txt`, typical block
figures with estimated noise. No corner parameter file existed when they were run.

| figure | value | limit | run |
|---|---|---|---|
| gain_db, port to comparator input at 5 MHz | 51.72 dB | >= 48 | gain |
| gain_v2_db, port to CH2 | 34.26 dB | | gain |
| ber at -60 dBm, +-21 mV with step and weight | 0 errors in 40000 bits a sign | 1e-3 | ber, 74 CPU-s |
| sens_dbm | -66.44 dBm | -66 (stretch) | sens, 8 steps of 5000 bits, 57 CPU-s |
| fs8_rejection_db | 33.85 dB | 40 (stretch) | resp |
| noise at the comparator input, no carrier | 2.72 mV rms | | trace, 200000 slots |

The noise splits into 2.10 mV from the input, 1.48 mV of kT/C and 0.88 mV from bbamp
(rms, each alone), with 0.5 mV of the comparator's own at each decision on top. The gain
agrees with rx_carrier at tt (52.05 dB, schematic with the extracted core) within 0.33 dB.
The model's V2 is 1.05 dB above csf_leak's gain_v2_db at tt (33.21 dB), while its amplifier
gain is bbamp_ac's, so the split between filter and amplifier differs from the benches' by
more than the total does. That difference is not explained yet.

No corner parameter file existed, so the corners were checked by hand. Copies of the typical
file took lnta_ac's figures at ss and ff (gm from the gate times the gate's share of rfin,
0.935 at ss and 0.921 at ff, and Rout), bbamp_ac's gain, high-pass and bandwidth, the lo
switch's Ron from the csf netlist's notes and the corner's temperature, and kept the rest.
The model's gain was then moved by the difference between lnta_ac's rfin gain at the corner
and the model's input network (17.07 dB), since cin_f and gin_s were not refitted. The
lnta_ac runs behind these figures were `signoff sim` runs on the schematic.

| corner | model gain_db | rx_carrier gain_db | model gain_v2_db | csf_leak gain_v2_db |
|---|---|---|---|---|
| tt | 51.72 | 52.05 | 34.26 | 33.21 |
| ss, input network -0.30 dB | 50.25 | 49.36 | 32.88 | 32.25 |
| ff, input network +0.18 dB | 49.27 | 49.71 | 31.74 | 31.69 |

Every difference is within the 1.5 dB that the model must hold against the transistors. The
model has no term for the lo switch's Ron against the commutated node's capacitance, which
the design notes name as a loss at ss (Ron 6.9 kohm there), and that is the likely part of
the 0.89 dB at ss. It was not run apart.

The bit error ratio against input power (`make model-ber-curve`, 10000 bits a sign, 0.5 dB
steps, about 12 CPU-minutes) ran on parameter files that model/params.py made at tt, ss and
ff from block simulations of the schematic and the extracted core (`signoff sim
signoff/wurx.toml model_resp --corner C`, its params.txt copied to
build/model/params/model_params_C.txt). The + side made no error at any power. The - side
crosses 1e-3 between -66.5 and -66.0 dBm at tt (2e-4 at -66.0), between -64.5 and -64.0 dBm
at ss and between -64.0 and -63.5 dBm at ff. A point above the limit stopped early, so its
ratio is that of the bits it ran (the flat 0.15). The decision is "any decision in the bit",
so the edge is set by the tone's peak against the threshold that the -21 mV side has to clear,
and the curve is a cliff.

![bit error ratio against input power at tt, ss and ff](model_ber_curve.png)

The plan's first-order gain formula, (2/pi) gm / (GR + Gp + 1/(2 Rout)) from the gate to V1
at low frequency, reads about 0.5 dB below the per-slot model on the typical case file; the
per-slot model carries the leaks packet by packet, which the formula averages.

The fs/8 rejection misses its stretch target because of the leaks. The commutated node's
capacitance and lnta's output resistance make the early packets of a slot decay before the
rotating capacitor leaves, so the eight packets are no longer weighted equally and the FIR's
null at fs/8 fills in. With cp_f = 0 and no Rout leak the same run gives 103.6 dB. The
spectrum (`make model-spectrum`, noise off, 2.5 MHz steps starting at 0.625 MHz) shows the
nulls at k fs/8 with the leaks off and their filling with the typical leaks. The input
network's fall away from 905 MHz and the sinc's null at 2 f_LO are included.

| IF, MHz | typical leaks, V2 against 5 MHz, dB | leaks off, dB |
|---|---|---|
| 225.6 | -33.9 | -55.5 |
| 450.6 | -49.5 | -71.0 |
| 675.6 | -62.8 | -84.4 |
| 898.1 | -105.1 | -121.9 |

![filter response over IF, typical case file](model_spectrum.png)

## Tests

`tests/test_model.py` runs in `make check` in about 20 s, half of it the Icarus ber run. It compares the gain to V2 and to the
comparator input at 1, 5, 20 and 60 MHz with the closed form of the equations above, with
the leaks off and with the typical leaks, within 0.02 dB. A pole of 0.8 in place of 0.889
would move them by 2.4 to 5.1 dB. It also compares the leak-free low-IF gain with
(2/pi) gm / GR, a doubled gm with +6.02 dB, the kT/C noise alone with its covariance carried
through the same steps (2.195 against 2.193 mV rms, within 3 %), and the count of false fires
on the input noise alone with Rice's crossing rate (505 against 490 over a million slots at 3
sigma, within 20 %). A trace checks that en, frst, arst and cen hold the filter, the amplifier
and dout as they should. It checks that the offset's sign moves the bit error
ratio the right way and that ber is the worse sign whichever sign that is, that cmp_vos_v of either sign is added the way that hurts, that a sign
stops early above the limit, that Icarus and Verilator give the same trace and the same short
ber run, and that a
missing, garbled, incomplete, repeated or unknown entry in the parameter file fails.

## Failures met

- The first top level stepped every slot in an initial block with a delay-driven clock under
  Verilator's timing support, and ran 1.2 million slots a second, so 40000 bits a sign took
  about 150 s. The C++ main now drives clk8, the bits run in a clocked block, and the noise
  uses the polar method, five draws a slot. The full ber run took 66 to 81 CPU-s on this
  machine, which others were loading (2.2 to 3.2 million slots a second).
- The first clocked bit engine was started from the initial block right after a rising edge,
  and the two simulators ordered that start against the engine's own counting of the edge
  differently. Icarus and Verilator then gave different bit counts for the same seed (a
  150-bit run stopped at bit 90 in one and 115 in the other). The engine is now armed
  mid-slot and starts at the next edge, and a test compares a short ber run in both.
- Icarus reads "\r" in a string literal as the letter r, so the trimming of the parameter
  file ate a leading r (rout_ohm read as out_ohm). Characters are now compared by code.
- A comment starting with "Verilator" followed by a word is read by Verilator as a pragma
  and stops the build.
- The first spectrum ran with the model's noise and with IF points on fs/16 multiples.
  Above about 300 MHz it showed the noise, and the sine fit blew up at 112.5 MHz, where the
  slot-rate samples cannot see a sine. The spectrum now runs with the noise off, off those
  frequencies, and gain mode refuses them.
