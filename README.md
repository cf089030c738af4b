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
the filter core is drawn by a klayout.db script and simulated from its extraction. A
real-number SystemVerilog model of the receiver, whose parameters come from block simulations
at each corner, runs the bit error ratio over 40,000 bits a corner. The datasheet is
doc/datasheet.md.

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
| lnta | spice/lnta.spice | cascoded inverter; each gate biased through rhigh from a cascoded replica on ibl, the output's common mode held by a loop of its own into a trim behind the PMOS cascode |
| csf | spice/csf.spice, layout/csf.py | NMOS commutation and rotation switches, 22 MIM units of 100 fF with dummies in a 6 x 4 array, N drawn as the mirror image of P; frst shorts P to N, pd discharges every node |
| clkgen | spice/clkgen.spice | latch clock gate, TSPC divide-by-2 (lo/lob, break before make), self-correcting divide-by-8 and non-overlapping rotation phases, gated comparator clock |
| gmref | spice/bbamp.spice | beta multiplier whose resistor is a switched capacitor on lo/lob, so gm = k fsc Csc; current outputs ibl, iba, ibc |
| bbamp | spice/bbamp.spice | fully differential two-stage Miller OTA (bbcore), Cf = CH2/8, replica-biased pseudo-resistors, vcm replica |
| cmp | spice/cmp.spice | double-tail comparator, each input pair on its own current-source tail, SR output latch |
| seq | rtl/seq.sv, flow/seq/ | sequencer at fs/8: arst at slot 8, frst at slot 12, cen at slot 24, valid and det; the kit's stock OpenROAD flow |
| wurx | spice/wurx.spice | the wiring, with estimated wire loads |
| model | model/wurx_model.sv | real-number model: windowed integration in closed form, FIR and both IIR poles once a slot, every leak, bbamp and cmp, noise; parameters from block simulations (model/params.py) |

## Results

Every figure below comes from one clean-clone CI run of commit dc6d67e on 2026-12-22 (`bash
.ci/run` with an empty HOME, which runs `make check`: 164 tests passed, `signoff run
signoff/csf.toml` ended SIGNOFF PASS and `signoff run signoff/wurx.toml` SIGNOFF OPEN, every
failure pending). Corners are tt (1.2 V, 27 C), ss (1.14 V, -40 C, wcs passives) and ff (1.26
V, 85 C, bcs passives). "Transistors" means every block as its schematic with the filter core
csf as its extraction from the drawn layout. "Model" means the real-number model on parameters
from block simulations at the same corner in the same run. Bold figures miss their limit and
stand in `signoff/pending` with their causes and attempts.

| row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| detect_carrier, -60 dBm from enable, carrier phase 0 deg | <= 400 ns | 224.1 | 202.0 | 237.3 | transistors, rx_carrier |
| quiet_no_detect, fires from enable through 0.4 us | 0 | 0 | 0 | 0 | transistors, rx_quiet |
| conversion_gain, port incident voltage to comparator input at 5 MHz IF | >= 48 dB | 51.47 | 49.14 | 52.78 | transistors, rx_carrier |
| gain window (project's rows, RB-3) | 49 to 53 dB | 51.47 | 49.14 | 52.78 | transistors, rx_carrier |
| enable_to_valid, later of valid and a settled comparator input | <= 200 ns | 115.2 | 115.4 | 115.1 | transistors, rx_quiet |
| quiet_drift, largest outp - outn from valid to 400 ns, no carrier (project's row, RV-3) | <= 2 mV | **2.34** | **2.08** | 1.93 | transistors, rx_quiet |
| quiet_stale_no_fire / _no_detect, no carrier, dout high before en, fires and det through 200 ns (project's rows, RC-4) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | transistors, rx_quiet_stale |
| first_decisions_quiet / _carrier, first decisions from power-down (0 and 20 mV latch high, 60 mV latch low), wrong ones that valid marks (RC-4) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic, cmp_first |
| first_det_quiet / _carrier, det wrong at the fourth decision (RC-4) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic, cmp_first |
| offset_sigma, amplifier and comparator at the comparator input | <= 7 mV | 6.02 | | | schematic, offset, 30 seeds |
| active_power | <= 1.3 mW | 0.904 | | | transistors, power, sequencer as kit cells |
| powerdown_current | <= 5 uA | | | 1.84 | transistors, power, bench clock running |
| bit_error_ratio, -60 dBm, +-24.1 mV offset and a 7.14 mV step (the whole circuit's mismatch), 40,000 bits a sign | <= 1e-3 | **0.446** | **0.0041** | **0.872** | model, ber |
| model_gain_agreement, model against the transistor chain at 5 MHz | <= 1.5 dB | 0.07 | 0.16 | 0.06 | model and transistors, model_gain |
| amp_phase_margin, worst of CH2 floating, on CR, grounded | >= 60 deg | 78.4 | 84.1 | 74.6 | schematic, amp_stb |
| amp_cm_phase_margin | >= 45 deg | 63.5 | 73.0 | 52.5 | schematic, amp_stb |
| lnta_startup, within 1 % from enable | <= 100 ns | 54.4 | 82.2 | 31.1 | transistors, startup |
| amp_startup, within 1 % from enable | <= 100 ns | 44.4 | 45.6 | 47.8 | transistors, startup |
| sequencer_bench, failed checks | 0 | 0 | | | RTL and model, seq_bench |
| sequencer_reset, unknown outputs (RTL and kit-cell netlist) | 0 | 0 | | | Icarus, seq_reset |
| sequencer_route, routing violations | 0 | 0 | | | stock OpenROAD flow, seq_flow |
| sequencer_slack_slow / _fast, 5 % derate | >= 0 ns | 0.350 / 0.115 | | | stock OpenROAD flow, seq_flow |
| core_pole_ratio, a1 and a2 of the drawn core, worst of 10 samples a corner | <= 1 % | 0.866 | 0.875 | 0.998 | extracted core, csf_poles |
| DRC errors, LVS of the drawn core | 0, match | 0, match | | | layout, signoff/csf.toml |
| sensitivity (stretch) | <= -66 dBm | **-64.0** | **-63.25** | **-52.0** | model, sensitivity |
| fs/8 rejection (stretch) | >= 40 dB | **37.6** | **38.7** | **36.1** | model, model_resp |

Beside CI, on the same design (commit 9d90444's circuits, `signoff sim` and make targets run on
2026-12-21):

| figure | target | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| lnta's bias loop phase margin against the filter's averaged 1.8 pF | >= 60 deg | 64.8 | 62.8 | 66.9 | schematic, lnta_loop |
| lnta's output resistance at 900 MHz | >= 100 kohm | 148.5 | 230.8 | **89.4** | schematic, lnta_ac |
| lnta's smallest Vds - Vdsat in its stack | > 0 | 75.8 mV | 24.3 mV | 65.2 mV | schematic, lnta_ac |
| quiet release over 10 mismatch seeds at tt: false fires, settled outp - outn sigma, largest departure after valid | 0, -, <= 5 mV | 0, 8.03 mV, **7.14 mV** | | | transistors, `make mismatch` (doc/mismatch.md) |

The model's gain at 5 MHz is 51.28, 49.66 and 52.54 dB at tt, ss and ff, within 0.07, 0.16
and 0.06 dB of the transistor chain in model_gain. The model's noise densities are .noise
estimates. The bit error ratio misses because its offset and step now come from the whole
circuit's mismatch (`make mismatch`): their sum leaves 8.8 mV below the 40 mV threshold, and the
noise fires on the zeros; with the offset row's 21 mV and a 3 mV step it was 0 at every corner.
The stretch rows' model figures follow from the same offset. The crossings are in doc/crossings.md
(`make crossings` on commit c3abdd2's circuits): rx_carrier gives 53.17 dB at ff 85 C 1.26 V
with wcs passives and 48.84 dB at ss -40 C 1.14 V with bcs passives (45.54 and 48.46 dB with the
earlier transconductor), and detects by 224 ns at each of four start phases at tt and ss. The drawn core (signoff/csf.toml) is 59.3 x 65.5 um, 3882 um2, and the whole
macro is estimated at about 18,000 um2 (doc/datasheet.md).

CI took 20.9 minutes of wall time on 8 cores, within its 40, and 129.0 CPU-minutes (bash's
times), within the 200 that a 2-core CI machine allows; the 109 simulation runs sum to 125.8
minutes and none took more than 10.4. The datasheet is doc/datasheet.md; block figures are in
doc/blocks.md, what each bench drives and prints in doc/benches.md, the model in doc/model.md,
the crossings in doc/crossings.md, the release under mismatch in doc/mismatch.md, failures met
and their fixes in doc/design-notes.md, and the review findings with what covers each in
doc/design_review.rst.

![conversion gain over IF, model curves and transistor points](doc/response.png)

The conversion gain against the carrier's offset from the LO, from the model on the parameter
files of the CI run's model_resp benches at each corner (commit c12d0e3), with rx_carrier's
whole-circuit gain at 5 MHz as points (`make datasheet-plots`, tools/plot_response.py).

![comparator input and decisions, rx_carrier at tt](doc/rx_carrier_tt.png)

The comparator input outp - outn in rx_carrier at tt, carrier phase 0 (transistors, CI of
commit dc6d67e), with the 40 mV threshold and each valid decision, made by `tools/plot_rx.py`
from the run's waveforms. The same with no carrier, rx_quiet at tt in the same CI run:

![comparator input and decisions, rx_quiet at tt](doc/rx_quiet_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the EDA tools and
the IHP SG13G2 kit under `$PDK_ROOT` come with it, and the Python packages come from PyPI):

    make          # builds the sequencer for ngspice and as kit cells, the model with Verilator,
                  # and draws the filter core (build/layout/csf.gds), then the main job:
                  # rx_carrier at tt, leaving its figures and build/main/rx_carrier_tt.png
    make check    # the tests of the project's own measurement code and generators, then
                  # `signoff run` on each configuration in signoff/ (CI runs this)

`.ci/run` installs what CI uses, runs `make check`, and prints `signoff/pending`, a table of
every simulation run with its minutes, the wall time and the CPU time of the whole run. Beside
ngspice, Icarus Verilog, Yosys, Magic, Netgen and KLayout it needs Verilator (the model),
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the sequencer's flow) and `$PYTHON_EXE`
with the klayout module.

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
doc/crossings.md. `make layout-plot` redraws doc/csf_layout.png from the GDS. `make
model-ber-curve` runs the model's bit error ratio against input power on the corners'
parameter files and `make model-spectrum` its response over IF (doc/model.md), and `make
datasheet-plots`, after `make check`, redraws the datasheet's gain plots.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | the blocks, one block a file, sizes with their reasons beside the devices; the top; the sequencer's d_cosim wrapper |
| layout/ | the filter core's drawing script and its plot |
| rtl/ | the sequencer |
| model/ | the real-number model, its Verilator top, its parameter runs (params.py), model_gain's chain run and fit, the long-record scripts |
| flow/seq/ | the sequencer's stock OpenROAD flow: configuration, constraints, the run script |
| benches/ | ngspice decks: whole circuit (rx_carrier, rx_quiet, rx_quiet_stale, power), row benches (offset, amp_stb, startup, csf_poles), block benches (lnta_ac, csf_leak, csf_quiet, clkgen_phases, bbamp_ac, ref_loop, cmp_time, cmp_first), the model's parameter and chain decks; the sequencer's SystemVerilog benches |
| measure/ | the project's own waveform measurements, run as the benches' post scripts |
| tools/ | the sequencer's kit-cell netlist generator, the crossings runner, the run-time table, the plots of a whole-circuit run and of the gain, the area estimate |
| signoff/ | the configurations, the locked limits and corners (copies), the crossings' corners, the pending list |
| tests/ | tests of measure/, tools/, the model and its parameter runs, the flow's report reading; the offset bench's planted cases and the model's case file (tests/cases/); the planted faults |
| doc/ | the datasheet, the model's guide, block figures, benches, crossings, design notes (failures, causes, fixes), the review table, plots |
