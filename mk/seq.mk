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
