SHELL := /bin/bash
# Erhyst build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/erhyst.toml
TYPICAL = views/lib/erhyst_typ_1p20V_25C.lib
FLOW_HOME ?= /opt/orfs/flow
BLOCK = blocks/adder_stage
FLOW_RESULTS = build/flow/results/ihp-sg13g2/adder_stage/base
TIMING_REPORT ?= build/block/timing.md
MONTECARLO_TABLE ?= build/study/montecarlo_table.rst
SPREAD_BENCH = hold_th22_separate
SPREAD_RUN = build/study/mc
STUDY_GATES = TH22 TH22n TH23 TH23w2
STUDY_LOAD = sg13g2_inv_1
STYLE_TABLE ?= build/study/style_table.rst
CAUSES_TABLE ?= build/study/causes_table.rst
STYLES_BEFORE = doc/style_study_before.json
REDESIGN_TABLE ?= build/study/redesign_table.rst
RUN_NAME = at commit $$(git rev-parse --short HEAD) on $$(date +%Y-%m-%d)
CELLS := $(shell $(PYTHON) -c 'from erhyst.pcells.build import cell_names; print(" ".join(cell_names()))')
SCHEMATICS = $(sort $(wildcard cells/*.cdl))
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
PLANTED = $(filter-out %_extracted.cdl,$(sort $(wildcard tests/cases/static/*.cdl)))
ifeq ($(CELLS),)
$(error no cell names from erhyst.pcells.build; check that $(PYTHON) imports klayout)
endif

define stage
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all gds lef verilog characterise liberty views phases pwl extract static short-phase bench compositions block blocksim timing pytest models benchmark signoff montecarlo mismatch-spread kit-extract styles causes style-checks pending test clean

all: gds lef verilog extract liberty block

gds:
	$(call stage,gds,$(PYTHON) -m erhyst.pcells.build --out build/gds)

lef: gds
	$(call stage,lef,$(PYTHON) -m erhyst.views.lef --gds build/gds/erhyst.gds --out build/lef/erhyst.lef)

# Verilog delays come from the committed typical Liberty, so make views writes the Verilog last
verilog:
	$(call stage,verilog,$(PYTHON) -m erhyst.views.verilog --liberty $(TYPICAL) --out build/verilog/erhyst.v)

characterise: extract
	$(call stage,characterise,$(PYTHON) -m erhyst.characterise)

liberty: characterise lef
	$(call stage,liberty,$(PYTHON) -m erhyst.views.liberty --lef build/lef/erhyst.lef)

# copy the views just built over the committed ones
views: lef liberty
	cp build/lef/erhyst.lef views/lef/erhyst.lef
	cp build/lib/*.lib views/lib/
	$(MAKE) --no-print-directory verilog PYTHON=$(PYTHON)
	cp build/verilog/erhyst.v views/verilog/erhyst.v

# characterisation time on this machine, with its extrapolation to the whole library
benchmark: extract
	$(PYTHON) -m erhyst.characterise.benchmark

# rewrite the committed phase files from the catalog
phases:
	$(PYTHON) -m erhyst.phases write --out tests/cases/phases

pwl:
	$(call stage,pwl,$(PYTHON) -m erhyst.phases pwl tests/cases/phases/*.txt --out build/pwl)

extract: gds
	$(call stage,extract,$(SIGNOFF) extract $(CONFIG))

# The planted cases must each fail with exit code 1: a failed proof, not a netlist error.
static: extract
	$(call stage,static,$(PYTHON) -m erhyst.check.static $(SCHEMATICS) $(EXTRACTED))
	@for planted in $(PLANTED); do \
	    $(PYTHON) -m erhyst.check.static $$planted; status=$$?; \
	    [ $$status -eq 1 ] || { echo "static: $$planted gave exit code $$status, not a failed proof"; exit 1; }; \
	done; echo "static: $(words $(PLANTED)) planted cases fail as they should"

# set and reset delay and cycle energy of the TH22 cells, and supply current of TH22n with RST high, at tt
bench: extract
	$(call stage,bench,$(PYTHON) -m erhyst.bench.set_reset build/extracted/erhyst_th22_separate_1.spice build/extracted/erhyst_th22_composite_1.spice)
	$(call stage,reset-current,$(PYTHON) -m erhyst.bench.reset_current build/extracted/erhyst_th22n_separate_1.spice build/extracted/erhyst_th22n_composite_1.spice)

# the short-phase case of TH23w2: phases lost at 0.5 ns, kept at the bisected shortest phase plus 10 %
short-phase: extract
	$(call stage,short-phase,$(PYTHON) -m erhyst.bench.short_phase tests/cases/short_phase/th23w2_separate_lost_null.toml)

# Place and route the adder stage with one call of the flow, which prints its own stage times.
block: gds
	rm -rf build/flow build/block
	mkdir -p build/flow build/block
	$(call stage,flow,$(MAKE) --no-print-directory -C build/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(BLOCK)/config.mk > build/flow/flow.log 2>&1 || { tail -n 40 build/flow/flow.log; false; })
	@awk '/^Log +Elapsed/ {header = $$0} /^1_1_yosys_canonicalize / {print header; shown = 1} shown {print} shown && /^Total +[0-9]/ {exit}' build/flow/flow.log
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef build/block/

# the routed netlist and the source netlist through every input word, and the planted carry swap
blocksim:
	$(call stage,blocksim,$(PYTHON) -m pytest -q -s tests/test_block.py)

# OpenSTA on the routed block at both corners; make timing TIMING_REPORT=doc/adder_stage_timing.md renews the doc
timing:
	$(call stage,timing,$(PYTHON) blocks/adder_stage/timing.py --out $(TIMING_REPORT))

# kit cells of the compositions and the study's load inverter, extracted by signoff as the cells are
kit-extract:
	$(call stage,kit-extract,$(SIGNOFF) extract $(CONFIG) $(shell $(PYTHON) -m erhyst.study.kit $(STUDY_GATES)) $(STUDY_LOAD))

# Style study of the drawn gates after extraction, about 6 min on 2 cores, so CI leaves it out, with its
# figures beside those of the layouts before the redesign of the TH23 and TH23w2 networks;
# make styles STYLE_TABLE=doc/style_study_table.rst REDESIGN_TABLE=doc/style_study_redesign.rst renews the doc's tables
styles: extract kit-extract
	$(call stage,styles,$(PYTHON) -m erhyst.study.styles --gates $(STUDY_GATES) --table $(STYLE_TABLE) \
	    --run-name "make styles $(RUN_NAME)")
	$(PYTHON) -m erhyst.study.redesign summary build/study/styles/results.json --run-name "make styles $(RUN_NAME)" \
	    --out build/study/styles/summary.json
	$(PYTHON) -m erhyst.study.redesign compare $(STYLES_BEFORE) build/study/styles/summary.json --out $(REDESIGN_TABLE)

# the slow reset edges of the study, one netlist edit at a time;
# make causes CAUSES_TABLE=doc/style_study_causes.rst renews the doc's table
causes: extract kit-extract
	$(call stage,causes,$(PYTHON) -m erhyst.study.causes --table $(CAUSES_TABLE) --run-name "make causes $(RUN_NAME)")

# the study's figures of one TH22 order against the phase walk, the Liberty and a hand estimate
style-checks: extract kit-extract
	$(call stage,style-checks,$(PYTHON) -m erhyst.study.style_checks)

# kit compositions of the central gates: equivalence with each function, and area
compositions:
	mkdir -p build/kit
	yosys -q -c doc/kit/compositions.tcl
	grep -h "Chip area" build/kit/*.stat

pytest:
	$(call stage,pytest,$(PYTHON) -m pytest -q tests --ignore=tests/test_model.py --ignore=tests/test_udp.py --ignore=tests/test_block.py)

# reference model and UDP walks, with their counts printed
models:
	$(call stage,models,$(PYTHON) -m pytest -q -s tests/test_model.py tests/test_udp.py)

# The benches call python3. Put the directory of PYTHON first on PATH, so that python3 is the project's
# interpreter and not a version manager's shim, which adds about 0.1 s to each of some 1,600 runs.
PYTHON_PATH = $(abspath $(dir $(shell command -v $(PYTHON))))

signoff: all
	$(call stage,signoff,PATH="$(PYTHON_PATH):$$PATH" $(SIGNOFF) run $(CONFIG) | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0)

# Monte Carlo report and spread check of the main run's 200 samples a cell;
# make montecarlo MONTECARLO_TABLE=doc/montecarlo_table.rst renews the doc's table
montecarlo:
	$(call stage,montecarlo,$(PYTHON) -m erhyst.study.montecarlo build/signoff/erhyst --out $(MONTECARLO_TABLE))

# 20 samples of one cell in a folder of their own, then the spread check on them. signoff sim exits 1
# when every sample gave the same figures, which is the case the spread check must judge, so its exit
# code is left to the check, which fails on a missing run, log or figure.
mismatch-spread:
	rm -rf $(SPREAD_RUN) && mkdir -p $(SPREAD_RUN)
	-$(SIGNOFF) sim $(CONFIG) $(SPREAD_BENCH) --samples 20 --out $(SPREAD_RUN) > $(SPREAD_RUN).log 2>&1
	$(PYTHON) -m erhyst.study.montecarlo $(SPREAD_RUN) --bench $(SPREAD_BENCH)

pending:
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

test: pytest models static short-phase style-checks block blocksim timing signoff montecarlo pending

clean:
	rm -rf build
