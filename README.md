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
| csf | spice/csf.spice, layout/csf.py | NMOS commutation and rotation switches, 22 MIM units of 100 fF in a 5 x 5 common-centroid array; frst shorts P to N, pd discharges every node |
| clkgen | spice/clkgen.spice | latch clock gate, TSPC divide-by-2 (lo/lob, break before make), self-correcting divide-by-8 and non-overlapping rotation phases, gated comparator clock |
| gmref | spice/bbamp.spice | beta multiplier whose resistor is a switched capacitor on lo/lob, so gm = k fsc Csc; current outputs ibl, iba, ibc |
| bbamp | spice/bbamp.spice | fully differential two-stage Miller OTA (bbcore), Cf = CH2/8, replica-biased pseudo-resistors, vcm replica |
| cmp | spice/cmp.spice | double-tail comparator, each input pair on its own current-source tail, SR output latch |
| seq | rtl/seq.sv | sequencer at fs/8: arst at slot 8, frst at slot 12, cen at slot 24, valid and det |
| wurx | spice/wurx.spice | the wiring, with estimated wire loads |

## Results

RESULTS_TABLE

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
