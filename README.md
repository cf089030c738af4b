# wurx: a 900 MHz discrete-time wake-up receiver front end for IHP SG13G2

wurx is a hard macro for IHP SG13G2: the always-listening front end of an industrial LoRaWAN
sensor node whose main radio sleeps. Duty-cycled by its enable pin, it detects a -60 dBm,
100 kbps OOK burst at 905 MHz and gives a valid decision 0.2 us after enable, at under 1.3 mW
while active. It is a discrete-time charge-sharing receiver. An inverter transconductor's
current is commutated at the LO onto a passive charge-sharing filter (a windowed integration
sampler at fs = 1.8 GHz, an FIR of 8 packets and two IIR poles). A gain-of-8 amplifier in
capacitive feedback and a double-tail comparator against a 40 mV threshold follow, clocked and
sequenced by a TSPC clock generator and a SystemVerilog sequencer. A bias reference makes the
transconductor's gm track a switched capacitor, so the filter's gain is a ratio of capacitors.
Every analog block is hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rhigh, and
the filter core is drawn by a klayout.db script and simulated from its extraction.

## Block diagram

```
 50 ohm port, -60 dBm    off-macro L-match       macro wurx (vdd 1.2 V analog, vddd 1.2 V digital)
 at 905 MHz (316 uV) --[L, Q = 15]--+-- rfin --> lnta ==> csf ==================> bbamp ==> cmp --> dout
                                   [C]           cascoded   commutation (lo/lob)   gain 8     double tail,
                                    |            inverter,  + CH1 800 fF, CRa/CRb  HP 0.2M    signal and
                                   gnd           gm ~1 mS   100 fF, CH2 100 fF     Miller     threshold pairs
                                                 ^ ibl      (drawn, extracted)     ^ iba      ^ ibc, vthp/vthn
                                                 |                                 |          |  (bench: vcm +- 20 mV)
                     lo/lob --> gmref: beta multiplier on a switched capacitor ----+----------+
 clk 1.8 GHz (bench) --> clkgen: clock gate, TSPC /2 -> lo/lob; /8 -> ia ib da db ra rb; clk8; ckc
 en -------------------> seq (SystemVerilog at clk8): frst, arst, cen -> valid, det
 pins: rfin clk en vthp vthn vcm dout valid det clk8 vdd vddd vss
```

| block | file | what it is |
|---|---|---|
| lnta | spice/lnta.spice | cascoded current-reuse inverter, its current forced by a PMOS header that mirrors ibl; rhigh feedback sets the bias only |
| csf | spice/csf.spice, layout/csf.py | NMOS commutation and rotation switches, 22 MIM units of 100 fF with dummies in a 6 x 4 array, N drawn as the mirror image of P; frst shorts P to N, pd discharges every node |
| clkgen | spice/clkgen.spice | latch clock gate, TSPC divide-by-2 (lo/lob, break before make), self-correcting divide-by-8 and non-overlapping rotation phases, gated comparator clock |
| gmref | spice/bbamp.spice | beta multiplier whose resistor is a switched capacitor on lo/lob, so gm = k fsc Csc; current outputs ibl, iba, ibc |
| bbamp | spice/bbamp.spice | fully differential two-stage Miller OTA (bbcore), Cf = CH2/8, replica-biased pseudo-resistors, vcm replica |
| cmp | spice/cmp.spice | double-tail comparator, each input pair on its own current-source tail, SR output latch |
| seq | rtl/seq.sv | sequencer at fs/8: arst at slot 8, frst at slot 12, cen at slot 24, valid and det |
| wurx | spice/wurx.spice | the wiring, with estimated wire loads |

## Results

Every figure below names its run and its source. The runs are `signoff sim signoff/wurx.toml
BENCH --corner C` on commit 3423795 on 2026-12-21, one bench at one corner each, at tt (1.2 V,
27 C), ss (1.14 V, -40 C, wcs passives) and ff (1.26 V, 85 C, bcs passives), and the offset row
over its 30 fixed seeds; the commits after 3423795 change documents and the pending list only.
CI (`bash .ci/run`, which runs `make check`) in a clean clone of commit f9d61ba with an empty
HOME gave the same figure for every row, ended SIGNOFF PASS for csf and SIGNOFF OPEN for wurx
(every failure pending), and passed its 54 tests. The crossings run that followed found carrier
phase 0 the latest to detect, so commit 8289061 moved rx_carrier to it; the rx_carrier rows
below come from the clean-clone CI of 8289061, which ended SIGNOFF PASS for csf and SIGNOFF OPEN
for wurx (every failure pending), passed its 54 tests, and took 32.1 minutes and 195.2
CPU-minutes.
In every whole-circuit figure the blocks are schematics and the filter core csf is its
extraction from the drawn layout ("schematic + extracted core"). No model exists yet. Bold
figures miss their limit and stand in `signoff/pending` with their causes and attempts.

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| detect_carrier, -60 dBm from enable, carrier phase 0 deg | <= 400 ns | 213.0 | 208.7 | 127.9 | schematic + extracted core, rx_carrier, CI of commit 8289061 |
| quiet_no_detect, fires from enable through 0.4 us | 0 | 0 | 0 | 0 | schematic + extracted core, rx_quiet |
| conversion_gain, port incident voltage to comparator input at 5 MHz IF | >= 48 dB | 52.05 | 49.36 | 49.71 | schematic + extracted core, rx_carrier, CI of commit 8289061 (ss over the last IF period before 605 ns: 48.83) |
| gain window (project's rows, RB-3) | 49 to 53 dB | 52.05 | 49.36 | 49.71 | schematic + extracted core, rx_carrier, CI of commit 8289061 |
| enable_to_valid, later of valid and a settled comparator input | <= 200 ns | 112.8 | 110.9 | 112.2 | schematic + extracted core, rx_quiet |
| quiet_drift, largest outp - outn from valid to 400 ns, no carrier (project's row, RV-3) | <= 2 mV | 1.19 | **2.72** | **2.88** | schematic + extracted core, rx_quiet |
| offset_sigma, amplifier and comparator at the comparator input | <= 7 mV | 6.02 | | | schematic, offset, 30 seeds (-15.8 to +9.2 mV) |
| active_power | <= 1.3 mW | 0.803 | | | schematic + extracted core, power (0.27 analog, 0.53 digital) |
| powerdown_current | <= 5 uA | | | 1.77 | schematic + extracted core, power, bench clock running |
| amp_phase_margin, worst of CH2 floating, on CR, grounded | >= 60 deg | 78.4 | 84.1 | 74.6 | schematic, amp_stb |
| amp_cm_phase_margin | >= 45 deg | 63.5 | 73.0 | 52.5 | schematic, amp_stb |
| lnta_startup, within 1 % from enable | <= 100 ns | **141.1** | **not settled in 200 ns** | 42.2 | schematic + extracted core, startup |
| amp_startup, within 1 % from enable | <= 100 ns | 51.1 | 57.8 | 47.8 | schematic + extracted core, startup |
| core_pole_ratio, a1 and a2 of the drawn core, 10 samples | <= 1 % | 0.87 | 0.88 | 0.998 | extracted core, CI of commit f9d61ba (tt) and `signoff sim signoff/csf.toml csf_poles` (ss, ff) on the same drawing |
| DRC errors, LVS of the drawn core | 0, match | 0, match | | | layout, CI of commit f9d61ba |
| bit_error_ratio, model_gain_agreement (model) | | not built | | | |
| sequencer bench, reset test, flow | | not built | | | |

The drawn core (signoff/csf.toml) is 59.3 x 65.5 um, 3882 um2. The CI run of commit f9d61ba
took 32.5 minutes of wall time on 8 cores and 193.6 CPU-minutes (user and system), within the
200 that a 2-core CI machine allows; its longest run, rx_carrier at ff, took 21.7 minutes. Block figures
(reference currents, gm, gain to V2, high-pass corner, decision time, clock phases) are in
doc/blocks.md, what each bench drives and prints in doc/benches.md, the crossings in
doc/crossings.md, failures met and their fixes in doc/design-notes.md, and the review findings
with what covers each in doc/design_review.rst.

![comparator input and decisions, rx_carrier at tt](doc/rx_carrier_tt.png)

The comparator input outp - outn in rx_carrier at tt, carrier phase 0 (schematic + extracted
core, CI of commit 8289061), with the 40 mV threshold and each valid decision, made by
`tools/plot_rx.py` from the run's waveforms. The same with no carrier, rx_quiet at tt (signoff sim on commit 3423795):

![comparator input and decisions, rx_quiet at tt](doc/rx_quiet_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the EDA tools and
the IHP SG13G2 kit under `$PDK_ROOT` come with it, and the Python packages come from PyPI):

    make          # builds the sequencer for ngspice and as kit cells and draws the filter
                  # core (build/layout/csf.gds), then the main job: rx_carrier at tt, leaving
                  # its figures and build/main/rx_carrier_tt.png
    make check    # the tests of the project's own measurement code and generators, then
                  # `signoff run` on each configuration in signoff/ (CI runs this)

`.ci/run` installs what CI uses, runs `make check`, and prints `signoff/pending`, a table of
every simulation run with its minutes, the wall time and the CPU time of the whole run.

The project needs `signoff`, the machine's sign-off command (`signoff help`). It runs the
benches at the corners of `signoff/corners.toml` with fixed-seed mismatch and holds every figure
to the locked rows of `signoff/wurx.limits.toml` and `signoff/csf.limits.toml`. For the drawn
filter core it also runs DRC, LVS and the extraction that every deck then simulates. Only its
last line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`, which lists every unmet row with its best figure and every part of the
specification not built yet.

While designing, run one bench at one corner:

    signoff sim signoff/wurx.toml BENCH --corner tt

Outside CI, `make crossings` runs each block's shortest bench at the crossings beside the three
CI corners and rx_carrier at four carrier start phases at tt and ss, and writes
doc/crossings.md. `make layout-plot` redraws doc/csf_layout.png from the GDS.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | the blocks, one block a file, sizes with their reasons beside the devices; the top; the sequencer's d_cosim wrapper |
| layout/ | the filter core's drawing script and its plot |
| rtl/ | the sequencer |
| benches/ | ngspice decks: whole circuit (rx_carrier, rx_quiet, power), row benches (offset, amp_stb, startup, csf_poles), block benches (lnta_ac, csf_leak, csf_quiet, clkgen_phases, bbamp_ac, ref_loop, cmp_time) |
| measure/ | the project's own waveform measurements, run as the benches' post scripts |
| tools/ | the sequencer's kit-cell netlist generator, the crossings runner, the run-time table, the plot of a whole-circuit run |
| signoff/ | the configurations, the locked limits and corners (copies), the crossings' corners, the pending list |
| tests/ | tests of measure/ and tools/, the offset bench's planted cases, the planted faults |
| doc/ | block figures, crossings, design notes (failures, causes, fixes), the review table, plots |
