SHELL := /bin/bash
# Erhyst build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/erhyst.toml

define stage
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all gds lef verilog views phases pwl extract static pytest models signoff pending test clean

all: gds lef verilog extract

gds:
	$(call stage,gds,$(PYTHON) -m erhyst.pcells.build --out build/gds)

lef: gds
	$(call stage,lef,$(PYTHON) -m erhyst.views.lef --gds build/gds/erhyst.gds --out build/lef/erhyst.lef)

verilog:
	$(call stage,verilog,$(PYTHON) -m erhyst.views.verilog --out build/verilog/erhyst.v)

# copy the views just built over the committed ones
views: lef verilog
	cp build/lef/erhyst.lef views/lef/erhyst.lef
	cp build/verilog/erhyst.v views/verilog/erhyst.v

# rewrite the committed phase files from the catalog
phases:
	$(PYTHON) -m erhyst.phases write --out tests/cases/phases

pwl:
	$(call stage,pwl,$(PYTHON) -m erhyst.phases pwl tests/cases/phases/*.txt --out build/pwl)

extract: gds
	$(call stage,extract,$(SIGNOFF) extract $(CONFIG))

static: extract
	$(call stage,static,$(PYTHON) -m erhyst.check.static cells/th22_separate.cdl cells/th22_composite.cdl build/extracted/erhyst_th22_separate_1.spice build/extracted/erhyst_th22_composite_1.spice)

pytest:
	$(call stage,pytest,$(PYTHON) -m pytest -q tests --ignore=tests/test_model.py --ignore=tests/test_udp.py)

# reference model and UDP walks, with their counts printed
models:
	$(call stage,models,$(PYTHON) -m pytest -q -s tests/test_model.py tests/test_udp.py)

signoff: all
	$(call stage,signoff,$(SIGNOFF) run $(CONFIG) | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0)

pending:
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

test: pytest models static signoff pending

clean:
	rm -rf build
