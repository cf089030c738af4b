# layout: the drawn filter core and its plot
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout layout-plot
layout: build/layout/csf.gds

build/layout/csf.gds: layout/csf.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/csf.py $@

# the committed picture of the drawn core
layout-plot: build/layout/csf.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/csf.gds doc/csf_layout.png
