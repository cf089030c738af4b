# model: the real-number receiver model and its runs
MODEL_SRC := model/wurx_model.sv model/wurx_sim.sv
MODEL_PARAMS ?= tests/cases/model_params_tt.txt
MODEL_SIM := build/model/wurx_sim

.PHONY: model model-ber-curve model-spectrum
model: $(MODEL_SIM) build/model/wurx_sim.vvp
build: model

# Verilator, one thread, no -march=native
$(MODEL_SIM): $(MODEL_SRC) model/cpu_time.cpp model/wurx_sim_main.cpp
	mkdir -p build/model
	verilator --cc --exe --build --timing -O3 -j 1 --threads 1 -Wno-fatal -Wno-lint -Wno-style \
	  --top-module wurx_sim --Mdir build/model/obj -CFLAGS "-O3" -o wurx_sim \
	  $(MODEL_SRC) model/cpu_time.cpp model/wurx_sim_main.cpp >build/model/verilator.log
	cp build/model/obj/wurx_sim $@

# Icarus build of the same sources, for the tests that compare the two simulators
build/model/wurx_sim.vvp: $(MODEL_SRC)
	mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SRC)

# outside CI: bit error ratio against input power at each corner's parameter file that
# exists, else the typical case file
MODEL_CORNER_PARAMS ?= $(wildcard build/model/params/model_params_*.txt)
model-ber-curve: model deps
	$(PYTHON) model/ber_curve.py --sim $(MODEL_SIM) --fallback $(MODEL_PARAMS) \
	  --low-dbm -70 --high-dbm -62 --step-db 0.5 --png doc/model_ber_curve.png $(MODEL_CORNER_PARAMS)

# outside CI: the filter's response from 0 to fs/2 of IF
model-spectrum: model deps
	$(PYTHON) model/spectrum.py --sim $(MODEL_SIM) --params $(MODEL_PARAMS) --png doc/model_spectrum.png
