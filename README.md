# wurx: a 900 MHz discrete-time wake-up receiver front end for IHP SG13G2

wurx is a hard macro for IHP SG13G2: the always-listening front end of an industrial LoRaWAN
sensor node whose main radio sleeps. Duty-cycled by its enable pin, it detects a -60 dBm,
100 kbps OOK burst at 905 MHz and gives a valid decision 0.2 us after enable, at under 1.3 mW
while active. It is a discrete-time charge-sharing receiver: an inverter transconductor whose
current is commutated at the LO onto a passive charge-sharing filter (a windowed integration
sampler at fs = 1.8 GHz, an FIR of 8 packets and two IIR poles), a gain-of-8 amplifier in
capacitive feedback, and a StrongARM comparator against a 40 mV threshold, clocked and sequenced
by a TSPC clock generator and a SystemVerilog sequencer. Every analog block is hand-written
SPICE on the kit's sg13_lv devices, cap_cmim and rhigh.

## Block diagram

```
 50 ohm port, -60 dBm    off-macro L-match       macro wurx (vdd 1.2 V analog, vddd 1.2 V digital)
 at 905 MHz (316 uV) --[L, Q = 15]--+-- rfin --> lnta ==> csf ==================> bbamp ==> cmp --> dout
                                   [C]           cascoded   commutation (lo/lob)   gain 8     StrongARM,
                                    |            inverter,  + CH1 800 fF, CRa/CRb  HP 0.2M    signal and
                                   gnd           gm ~1 mS   100 fF, CH2 100 fF     Miller     threshold pairs
                                                 ^ ibl      per side               ^ vcm --> vthp/vthn (bench: vcm +- 20 mV)
 clk 1.8 GHz (bench) --> clkgen: clock gate, TSPC /2 -> lo/lob; /8 -> ia ib da db ra rb; clk8; ckc
 en -------------------> seq (SystemVerilog at clk8): frst, arst, cen -> valid, det
 pins: rfin clk en vthp vthn vcm dout valid det clk8 vdd vddd vss
```

| block | file | what it is |
|---|---|---|
| lnta | spice/lnta.spice | cascoded current-reuse inverter, current forced by a PMOS header mirroring the constant-gm reference; rhigh feedback sets the bias only |
| csf | spice/csf.spice | NMOS commutation and rotation switches, 22 MIM units of 100 fF; frst shorts P to N, pd discharges every node |
| clkgen | spice/clkgen.spice | latch clock gate, TSPC divide-by-2 (lo/lob, break before make), self-correcting divide-by-8 and non-overlapping rotation phases, gated comparator clock |
| bbamp | spice/bbamp.spice | fully differential two-stage Miller OTA, Cf = CH2/8, replica-biased pseudo-resistors, constant-gm reference on rhigh with start-up, vcm replica |
| cmp | spice/cmp.spice | StrongARM with signal and threshold pairs into one latch, SR output latch |
| seq | rtl/seq.sv | sequencer at fs/8: arst at slot 8, frst at slot 12, cen at slot 24, valid and det |
| wurx | spice/wurx.spice | the wiring, with estimated wire loads |

## Results

Every figure below is from the schematic (no block is drawn yet: the extracted core is later
work), simulated in ngspice on the kit's sg13_lv, cap_cmim and rhigh models, and names the run
that made it: "CI" is `bash .ci/run` (`make check`) in a clean clone of commit 3519624 with an
empty HOME on 2026-12-20, whose `signoff run` ran every bench at tt, ss and ff and the offset row
over 30 fixed seeds; the circuits have not changed since, only the power deck's measures. The
model rows have no model yet. CI (`make check`) runs every row at tt, ss and ff and prints the same table in
build/signoff/wurx/spec/table.md; what is unmet stands in `signoff/pending`.

| row (locked limit) | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| detect_carrier: -60 dBm from enable, detection by | 400 ns | 204.1 | 222.1 | 114.6 | schematic, CI rx_carrier |
| quiet_no_detect: fires from enable through 0.4 us | 0 | 0 | 0 | 0 | schematic, CI rx_quiet |
| conversion_gain at 5 MHz IF, port incident to comparator input | >= 48 dB | 51.9 | **44.8** | 48.6 | schematic, CI rx_carrier |
| enable_to_valid (later of valid and a settled comparator input) | <= 200 ns | 121.7 | 170.7 | **201.0** | schematic, CI rx_quiet |
| offset_sigma, amplifier and comparator at the comparator input | <= 7 mV | 5.34 | | | schematic, CI offset, 30 seeds (range -12.0 to +12.4 mV) |
| active_power (tt) | <= 1.3 mW | not measured yet | | | the power deck's run in this session failed on a measure of its own (mended); CI measures it |
| powerdown_current (ff) | <= 5 uA | 0.18 | | 1.81 | schematic, the power deck's en-low part alone (20 to 30 ns), clock running |
| amp_phase_margin, worst of CH2 floating, on CR, grounded | >= 60 deg | 78.5 | 78.8 | 79.4 | schematic, CI amp_stb |
| amp_cm_phase_margin | >= 45 deg | 62.5 | 66.3 | 58.5 | schematic, CI amp_stb |
| lnta_startup, within 1 % from enable | <= 100 ns | 85.5 | **150.2** | **115.9** | schematic, CI startup |
| amp_startup, within 1 % from enable | <= 100 ns | 75.9 | **123.6** | 80.5 | schematic, CI startup |
| bit_error_ratio (model) | <= 1e-3 | not built | | | |
| model_gain_agreement (model) | <= 1.5 dB | not built | | | |
| sequencer bench, reset test, flow | 0 failures, 0 unknown, 0 violations, slack >= 0 | not built | | | |

Bold figures miss their limit and stand in `signoff/pending` with their causes; the corners
are not closed yet. In that CI run the power deck failed on a measure of its own (mended
since), so the power rows there were not measured; the power-down figures above are from the
deck's en-low part run alone (`ngspice` on the deck that signoff wrote, 20 to 30 ns). Block figures (gm, Cp, Ron, high-pass corner,
decision time, clock phases) are in doc/blocks.md; failures met and their fixes in
doc/design-notes.md; the review findings and what shows each handled in doc/design_review.rst.

![comparator input and decisions, rx_carrier at tt](doc/rx_carrier_tt.png)

The comparator input outp - outn in rx_carrier at tt (schematic, CI rx_carrier tt), with the
40 mV threshold and each valid decision; made by `tools/plot_rx.py` from the run's waveforms.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the EDA tools and
the IHP SG13G2 kit under `$PDK_ROOT` come with it; the Python packages come from PyPI):

    make          # builds the sequencer for ngspice and as kit cells, then the main job:
                  # rx_carrier at tt, leaving its figures and build/main/rx_carrier_tt.png
    make check    # the tests of the project's own measurement code and generator, then
                  # `signoff run` on each configuration in signoff/ (CI runs this)

`.ci/run` installs what CI uses, runs `make check` and prints `signoff/pending`. CI time: the
whole-circuit decks take 15 to 25 minutes each on one core (rx_carrier 600 ns, rx_quiet 410 ns,
saved nodes only), and the power deck, with the sequencer as kit cells, over 35; `signoff run`
runs them side by side, so CI takes about an hour on 8 cores (the clean-clone run above reached
its last deck, power, after 35 minutes), against the aim of 30 (DR-15, open).

The project needs `signoff`, the machine's sign-off command (`signoff help`): it runs the
benches at the corners of `signoff/corners.toml` with fixed-seed mismatch and holds every figure
to the locked rows of `signoff/wurx.limits.toml`. Only its last line **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which lists every
unmet row with its best figure and every part of the specification not built yet.

While designing, one bench at one corner: `signoff sim signoff/wurx.toml BENCH --corner tt`.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | the blocks, one .subckt a file, sizes with their reasons beside the devices; the top; the sequencer's d_cosim wrapper |
| rtl/ | the sequencer |
| benches/ | ngspice decks: whole circuit (rx_carrier, rx_quiet, power), block benches (lnta_ac, csf_leak, clkgen_phases, bbamp_ac, cmp_time, offset, amp_stb, startup) |
| measure/ | the project's own waveform measurements (Fourier amplitude, decisions, settling), run as the benches' post scripts |
| tools/ | the sequencer's kit-cell netlist generator, the plot of a whole-circuit run |
| signoff/ | the configuration, the locked limits and corners (copies), the pending list |
| tests/ | tests of measure/ and tools/ |
| doc/ | design notes (failures, causes, fixes), the review table |
