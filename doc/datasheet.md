# wurx datasheet

wurx is a hard macro for IHP SG13G2 that listens for a 100 kbps OOK wake-up burst at 905 MHz
while the main radio of a LoRaWAN sensor node sleeps. You enable it for a short listening
window. Within 0.2 us it gives valid decisions, one every 4.44 ns, and it sets det once the
carrier of a -60 dBm burst has been seen. It draws under 1.3 mW while enabled and a few
microamps while disabled.

The receiver is a discrete-time charge-sharing receiver. A cascoded inverter transconductor
(lnta) drives a passive mixer-filter (csf): the transconductor's current is commutated at the
900 MHz LO onto two sides of a capacitor filter, and each half LO period's charge (a packet) is
a windowed integration of the RF current. A rotating capacitor of 100 fF collects eight packets
while it shares its charge with an 800 fF history capacitor, then dumps into a 100 fF capacitor
at the amplifier's input. That makes an FIR of eight packets with nulls at every multiple of
fs/8 = 225 MHz, and two IIR poles, 0.889 and 0.5, once a slot. The amplifier (bbamp, a gain of
8 in capacitive feedback with a 0.2 MHz high-pass) and a comparator (cmp) against a 40 mV
threshold follow. A TSPC clock generator (clkgen) makes every phase from a 1.8 GHz clock, and a
sequencer (seq) releases the resets and then the comparator. A bias reference (gmref) makes
the transconductor's gm track a switched capacitor, so the gain is a ratio of capacitors.

## Pins

| pin | direction | function |
|---|---|---|
| rfin | analog in | RF input, from the 50 ohm antenna port through the off-macro L-match |
| clk | digital in | 1.8 GHz clock (fs = 2 x LO), 50 % duty cycle |
| en | digital in | enable; low is power-down |
| vthp, vthn | analog in | comparator threshold, vthp - vthn = 40 mV around vcm |
| vcm | analog out | the amplifier's output common mode (about 0.7 V), the reference for the threshold |
| dout | digital out | the comparator's decision, one a slot of 4.44 ns, high when the carrier is seen |
| valid | digital out | high once the decisions are valid |
| det | digital out | set by the first valid decision that fires, held until en falls |
| clk8 | digital out | slot clock (225 MHz), rising at the start of each slot |
| vdd | supply | analog supply, 1.2 V |
| vddd | supply | digital supply (clocks, comparator latch, sequencer), 1.2 V |
| vss | supply | ground |

## Operating conditions

| quantity | min | typical | max |
|---|---|---|---|
| vdd, vddd | 1.14 V | 1.2 V | 1.26 V |
| junction temperature | -40 C | 27 C | 85 C |
| clk frequency | | 1.8 GHz | |
| carrier | | 905 MHz (5 MHz above the LO) | |
| threshold vthp - vthn | | 40 mV, centred on vcm, through about 10 kohm | |
| input source | | 50 ohm, through the L-match below | |

The L-match is off the macro: a 42 nH series inductor with a Q of 15 (15.83 ohm of loss) and a
0.61 pF shunt capacitor at rfin. It resonates with the receiver's input (about 74 fF) at 905
MHz and gives about 17 dB of voltage gain from the port's incident voltage to rfin. The
threshold must follow vcm and draw nothing from it, for example through a buffer.

## Operation

Raise en to listen. clkgen starts from the next whole clock pulse, and seq counts slots of
4.44 ns from there. The amplifier's reset (arst) is released at slot 8 while the filter's
reset (frst) still holds its two sides equal, frst is released at slot 12, and the comparator
is clocked from slot 24. Its first decision is not read, because after an idle from power-down
it can outlast its half slot at the slow corner. valid rises at slot 26, about 116 ns after en,
and from then on each dout is a valid decision. dout is high in a slot whose comparator input outp - outn exceeded
the 40 mV threshold. det samples dout at the middle of each slot and is set by the first valid
decision that fires. It holds until en falls.

A bit of the 100 kbps wake-up burst lasts 2250 slots. Read a bit as one when any valid
decision in it fires, after a guard time of 500 ns from the bit's start: the guard time lets
the previous bit's filter and high-pass tail decay below 2.2 % of the tone's amplitude. The
bit error ratio below is counted that way.

Drop en to power down. Every bias and clock stops, lo, lob and the rotation phases are parked
low, every dynamic node of the clock generator is held statically, and the filter's history
capacitors are discharged. The next rise of en starts the whole sequence again. The
comparator's output latch is not reset by en, so dout keeps its last value while en is low
and may keep it through the first decision after the next enable. Use dout only while valid
is high.

| event | slot after en | time after en |
|---|---|---|
| arst released | 8 | 35 ns |
| frst released | 12 | 53 ns |
| comparator clocked (cen) | 24 | 107 ns |
| valid | 26 | 116 ns |
| enable to valid, the later of valid and a settled comparator input | | 115.1 to 115.4 ns over the corners |

## Performance

Corners are tt (1.2 V, 27 C), ss (1.14 V, -40 C, worst-case passives) and ff (1.26 V, 85 C,
best-case passives). The source column says what each figure comes from: the schematic of
every block with the filter core as its extraction from the drawn layout ("transistors"), the
extracted core alone, or the real-number model on parameters from block simulations at the same
corner. Every figure below comes from the clean-clone CI run named in the README (`signoff run
signoff/wurx.toml` and `signoff/csf.toml` in `make check`, commit dc6d67e). Bold figures miss
their limit and are listed in signoff/pending with their causes and attempts.

| row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| detection of a -60 dBm carrier present from en, at one carrier phase (phase 0 of the rx_carrier bench); the time depends on the carrier's phase (117.4 to 224.1 ns over four start phases at tt, in Crossings, "rx_carrier at four carrier start phases") | <= 400 ns | 224.1 ns | 202.0 ns | 237.3 ns | transistors, rx_carrier |
| false detections with no carrier, through 0.4 us | 0 | 0 | 0 | 0 | transistors, rx_quiet |
| false detections with no carrier and dout high before en, through 200 ns | 0 | 0 | 0 | 0 | transistors, rx_quiet_stale |
| wrong decisions that valid marks, first four after cen from power-down, inputs 20 mV or more from the threshold | 0 | 0 | 0 | 0 | schematic, cmp_first |
| conversion gain, port incident voltage to comparator input, 5 MHz IF | >= 48 dB (49 to 53 targeted) | 51.47 dB | 49.14 dB | 52.78 dB | transistors, rx_carrier |
| enable to first valid decision | <= 200 ns | 115.2 ns | 115.4 ns | 115.1 ns | transistors, rx_quiet |
| quiet comparator input from valid to 400 ns, no carrier | <= 2 mV | **2.34 mV** | **2.08 mV** | 1.93 mV | transistors, rx_quiet |
| offset at the comparator input, sigma of 30 samples, no trim | <= 7 mV | 6.02 mV | | | schematic, offset |
| active power, both supplies | <= 1.3 mW | 0.904 mW | | | transistors, power |
| power-down current, both supplies | <= 5 uA | | | 1.84 uA | transistors, power |
| bit error ratio, 100 kbps, -60 dBm, 3-sigma offset of the whole circuit | <= 1e-3 | **0.446** | **0.0041** | **0.872** | model, ber |
| model against transistors, gain at 5 MHz | <= 1.5 dB | 0.07 dB | 0.16 dB | 0.06 dB | model and transistors, model_gain |
| amplifier loop phase margin, worst CH2 state | >= 60 deg | 78.4 | 84.1 | 74.6 | schematic, amp_stb |
| amplifier common-mode loop phase margin | >= 45 deg | 63.5 | 73.0 | 52.5 | schematic, amp_stb |
| transconductor start-up, within 1 % | <= 100 ns | 54.4 ns | 82.2 ns | 31.1 ns | transistors, startup |
| amplifier start-up, within 1 % | <= 100 ns | 44.4 ns | 45.6 ns | 47.8 ns | transistors, startup |
| filter poles a1, a2 of the drawn core against 0.889, 0.5, worst of 10 samples | <= 1 % | 0.87 % | 0.88 % | 0.998 % | extracted core, csf_poles |
| sequencer: self-checking bench, reset test, routing, slack at slow / fast | 0, 0, 0, >= 0 | 0, 0, 0, 0.350 / 0.115 ns | | | RTL, model, stock OpenROAD flow |
| sensitivity, bit error ratio of 1e-3 (stretch) | <= -66 dBm | **-64.0 dBm** | **-63.25 dBm** | **-52.0 dBm** | model, sensitivity |
| a tone at fs/8 offset below the 5 MHz gain (stretch) | >= 40 dB | **37.6 dB** | **38.7 dB** | **36.1 dB** | model, model_resp |

The noise behind the bit error ratio and the sensitivity is an estimate. ngspice's devices
make no noise in a transient and it has no periodic noise analysis, so the model takes lnta's
and bbamp's noise densities from .noise runs at the operating point, kT/C of the rotating and
CH2 capacitors from their values, and the comparator's noise from its input pairs' integration,
all at the same corner. The image at 895 MHz folds onto the IF with the wanted sideband.

The bit error ratio counts 40,000 bits of a PRBS pattern for each sign of a 24.1 mV offset at
the comparator input, with the carrier's phase drawn at random for each bit. The offset is the
larger of 21 mV (three times the 7 mV sigma bound of the offset row) and three times the sigma of
the whole circuit's settled outp - outn over 10 mismatch seeds (8.03 mV, `make mismatch`,
doc/mismatch.md). The threshold pair's measured weight and a 7.14 mV step (the largest departure
after valid in the same seeds) are added in the direction that hurts each sign. A bit reads one
when any decision after the 500 ns guard time fires. With that offset and step the row is not
met: the zeros' side fires (see signoff/pending and the design notes, whole-circuit item 6).

![bit error ratio against input power at tt, ss and ff (model)](model_ber_curve.png)

The bit error ratio against input power, from the model on each corner's block simulations
(`make model-ber-curve`, 10,000 bits a sign). This curve was not rerun on the present design:
it comes from the earlier transconductor, with the offset row's +-21 mV and a 3 mV step. There
the +21 mV side made no error at any power and the -21 mV side missed the carrier below about
-66 dBm at tt and -64 dBm at ss and ff.

![conversion gain over IF (model curves, transistor points)](response.png)

The conversion gain from the port's incident voltage to the comparator input against the
carrier's offset from the LO, from the model on each corner's block simulations, with the
whole circuit's gain at 5 MHz (rx_carrier, transistors) as points (`make datasheet-plots`).

![conversion gain over corners](gain_corners.png)

The gain at 5 MHz over the corners, from the model and from the whole circuit (rx_carrier,
transistors), against the 48 dB row and the 49 to 53 dB window that the bit error ratio needs.

## Power-down and start-up

With en low the macro draws 1.84 uA from both supplies at ff, 1.26 V, 85 C, with the 1.8 GHz
clock still running (power bench, transistors, the sequencer as kit cells). Every bias
stops, the clock gate holds the clock generator's nodes statically and parks its outputs low,
and the filter's capacitors are discharged, so the next enable starts from the same state.

After en rises, the reference settles within about 20 ns and the transconductor's replicas,
which set its gate biases, within about 40 ns; frst holds both gates on their replicas until slot
12. The filter's common mode is charged from 0 V by a start-up boost in about 15 ns and then held
by the transconductor's own common-mode loop, so the transconductor's output is within 1 % from
54, 82 and 31 ns after en at tt, ss and ff, and the amplifier's within 44 to 48 ns (startup).
Valid decisions start 115 ns after en at every corner, and the comparator input is settled within
4 mV by then (enable_to_valid).

## Area

Only the filter core csf is drawn so far. Its drawing (layout/csf.py) is 59.3 x 65.5 um,
3882 um2 (signoff's csf.area_um2), with 22 MIM units of 100 fF and two dummies in a 6 x 4
array, P and N drawn as mirror images.

![the drawn filter core](csf_layout.png)

The whole macro is estimated at about 18,000 um2 (tools/area_estimate.py). The estimate sums
each block's device footprint from its netlist (gate area with a contacted diffusion strip
beside each finger, MIM plates with their enclosure, rhigh with its contact heads) and scales
it by the drawn core's ratio of drawn area to device footprint, 2.26. The sequencer is its
Yosys cell area at a placement density of 0.7. A fifth is added for the wiring between blocks.

| block | estimate, um2 | basis |
|---|---|---|
| lnta | 4557 | devices x 2.26; its two 0.5 pF coupling capacitors, the bias decoupling and the start kick are most of it |
| csf | 3882 | drawn |
| clkgen | 670 | devices x 2.26 |
| bbamp | 2370 | devices x 2.26 |
| gmref | 1264 | devices x 2.26 |
| cmp | 1171 | devices x 2.26 |
| seq | 1122 | cell area / 0.7 |
| macro | about 18,000 | blocks + 20 % |
