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

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the EDA tools and
the IHP SG13G2 kit under `$PDK_ROOT` come with it; the Python packages come from PyPI):

    make          # builds the sequencer for ngspice and as kit cells, then the main job:
                  # rx_carrier at tt, leaving its figures and build/main/rx_carrier_tt.png
    make check    # the tests of the project's own measurement code and generator, then
                  # `signoff run` on each configuration in signoff/ (CI runs this)

`.ci/run` installs what CI uses, runs `make check` and prints `signoff/pending`.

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
| docs/ | design notes (failures, causes, fixes), the review table |
