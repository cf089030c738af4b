# seq: compiled RTL for d_cosim and the kit-cell netlist
SEQ_RTL   := rtl/seq.sv
SEQ_LIB   ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON    ?= python3

.PHONY: seq
seq: build/seq/seq.vvp build/seq/seq_cells.spice

# Icarus: the module carries its own timescale; ngspice's ivlng runs this file
build/seq/seq.vvp: $(SEQ_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(SEQ_RTL)

# Yosys with the kit's typical Liberty; constants become tie cells
build/seq/seq_synth.json: $(SEQ_RTL)
	mkdir -p $(@D)
	yosys -q -l build/seq/yosys.log -p "read_slang -D SYNTHESIS $(SEQ_RTL); synth -top seq -flatten; \
	  dfflibmap -liberty $(SEQ_LIB); abc -liberty $(SEQ_LIB); opt_clean -purge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	  stat -liberty $(SEQ_LIB); write_json $@"

build/seq/seq_cells.spice: build/seq/seq_synth.json tools/seq_netlist.py
	$(PYTHON) tools/seq_netlist.py --json $< --cells $(SEQ_CELLS) --out $@

# the netlist as Verilog for the reset test, renamed to sit beside the RTL in one simulation
build/seq/seq_netlist.v: build/seq/seq_synth.json
	yosys -q -p "read_liberty -lib $(SEQ_LIB); read_json $<; rename seq seq_netlist; \
	  write_verilog -noattr -noexpr $@"

# benches: self-checking bench around the model, reset test, stock OpenROAD flow
SEQ_MODEL        ?= $(wildcard model/wurx_model_pkg.sv) model/wurx_model.sv
SEQ_MODEL_PARAMS ?= tests/cases/model_params_tt.txt
SEQ_CELL_VERILOG ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: seq-bench seq-reset seq-flow
seq-bench:
	mkdir -p build/seq
	iverilog -g2012 -o build/seq/seq_bench.vvp benches/seq_bench.sv $(SEQ_RTL) $(SEQ_MODEL)
	vvp -n build/seq/seq_bench.vvp +params=$(SEQ_MODEL_PARAMS)

seq-reset: build/seq/seq_netlist.v
	iverilog -g2012 -D SYNTHESIS -o build/seq/seq_reset.vvp benches/seq_reset.sv $(SEQ_RTL) \
	  build/seq/seq_netlist.v $(SEQ_CELL_VERILOG)/sg13g2_stdcell.v $(SEQ_CELL_VERILOG)/sg13g2_udp.v
	vvp -n build/seq/seq_reset.vvp

seq-flow:
	$(PYTHON) flow/seq/run.py
