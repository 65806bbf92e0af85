# krinor builds, tests and sign-off runs
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
CORNER ?= typical
LAYOUT := build/layout/kr_presc_nor.gds
PLOTS := doc/plots

.PHONY: all deps build rtl lint layout plots area datasheet test signoff loop flow sweeps clean

all: build

# Python environment of the project's own, from the first python3 on the path
deps: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	cp requirements.txt $@

build: rtl layout

rtl: build/rtl/kr_ctrl.vvp lint

build/rtl/kr_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s kr_ctrl $(RTL)

lint: $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module kr_ctrl $(RTL)

# NOR counter drawn from the kit's PCells
layout: $(LAYOUT)

$(LAYOUT): layout/kr_presc_nor.py | deps
	$(PYTHON) layout/kr_presc_nor.py

# Datasheet plots from the run folders of one sign-off run, for example
# make plots SPEC=build/signoff/krinor/spec RUN="CI of 1a2b3c4"
plots: deps
	@test -d "$(SPEC)" || { echo "make plots: SPEC=$(SPEC) is not a spec folder of a signoff run" >&2; exit 1; }
	@test -n "$(RUN)" || { echo 'make plots: RUN="label" names the run in every title' >&2; exit 1; }
	@failed=; \
	for script in plot_dco plot_loop plot_start plot_noise; do \
	  $(PYTHON) -m krinor.$$script "$(SPEC)" --run "$(RUN)" --out $(PLOTS) || failed="$$failed $$script"; \
	done; \
	$(PYTHON) -m krinor.plot_layout $(LAYOUT) --run "$(RUN)" --out $(PLOTS) || failed="$$failed plot_layout"; \
	if [ -n "$$failed" ]; then echo "make plots: no plot from$$failed" >&2; exit 1; fi

# Area of every block, drawn or estimated from its devices; the logic's row comes from make flow's report
FLOW_REPORT := build/flow/timing_slow.rpt
area: deps $(LAYOUT)
	$(PYTHON) -m krinor.area --out build/area.md $(if $(wildcard $(FLOW_REPORT)),--logic $(FLOW_REPORT))

# Datasheet from the run folders of a whole sign-off run (CI's), with its area and plots
SPEC ?= build/signoff/krinor/spec
NOR_RUN ?= build/signoff/kr_presc_nor
LDO_RUN ?= build/signoff/ldo
RUN ?= the sign-off run in build/signoff of commit $(shell git rev-parse --short HEAD)

datasheet: deps $(LAYOUT)
	@mkdir -p build/datasheet
	$(MAKE) plots SPEC="$(SPEC)" RUN="$(RUN)"
	$(PYTHON) -m krinor.area --section --logic $(firstword $(wildcard $(SPEC)/flow/*/timing_slow.rpt) \
		$(SPEC)/flow/timing_slow.rpt) --out build/datasheet/area.md
	$(PYTHON) -m krinor.datasheet doc/datasheet.md.in --spec $(SPEC) --spec kr_presc_nor=$(NOR_RUN)/spec \
		--spec $(LDO_RUN)/spec \
		--report $(NOR_RUN)/report.json --limits signoff/krinor.limits.toml --limits signoff/kr_presc_nor.limits.toml \
		--text area=build/datasheet/area.md --run "$(RUN)" --out doc/datasheet.md

test: deps rtl
	$(PYTHON) -m pytest -q tests

# Bench commands call python3 by name, so the environment goes first on the path
signoff: deps build
	@for config in $(CONFIGS); do PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done
	@cat signoff/pending

# Whole closed loop on transistors from reset at the typical corner, outside CI (over an hour)
loop: deps build
	$(PYTHON) -m krinor.loop whole

# Logic through the stock OpenROAD flow to detailed routing, about 20 minutes on two cores
flow: deps
	$(PYTHON) flow/run.py

clean:
	rm -rf build
