# krinor builds, tests and sign-off runs
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
CORNER ?= typical
LAYOUT := build/layout/kr_presc_nor.gds

.PHONY: all deps build rtl lint layout layout-plot test signoff loop flow dco-plot sweeps clean

all: build

# Python packages the scripts import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout

build: rtl layout

rtl: build/rtl/kr_ctrl.vvp lint

build/rtl/kr_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s kr_ctrl $(RTL)

lint: $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module kr_ctrl $(RTL)

# NOR counter drawn from the kit's PCells
layout: $(LAYOUT)

$(LAYOUT): layout/kr_presc_nor.py
	$(PYTHON) layout/kr_presc_nor.py

layout-plot: deps $(LAYOUT)
	$(PYTHON) -m krinor.plot_layout

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@cat signoff/pending

# Whole closed loop on transistors from reset at the typical corner, outside CI (over an hour)
loop: deps build
	$(PYTHON) -m krinor.loop whole

# Logic through the stock OpenROAD flow to detailed routing, about 13 minutes on two cores
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
