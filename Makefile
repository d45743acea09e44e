PYTHON ?= python3
VENV := .venv
UTSENS := $(VENV)/bin/utsens
JOBS ?= $(shell nproc)
CORNER := tt
LIB := build/lib/utsens_$(CORNER).lib
CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
NINE := sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand4_1 \
        sg13g2_o21ai_1 sg13g2_a221oi_1 sg13g2_mux2_1 sg13g2_xnor2_1

export PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

.PHONY: install lib test discover check-default signoff pending check clean

install: $(UTSENS)

$(UTSENS): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# MAIN JOB
lib: $(UTSENS)
	$(UTSENS) liberty --cells cells.txt -o $(LIB) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/liberty_$(CORNER).txt

# CHECKS
test: $(UTSENS)
	$(VENV)/bin/pytest -q

discover: $(UTSENS)
	mkdir -p build
	for cell in $(NINE); do $(UTSENS) discover $$cell --netlist $(CDL) > build/discover_$$cell.txt \
	    || { cat build/discover_$$cell.txt; exit 1; }; tail -n 1 build/discover_$$cell.txt; done

check-default: $(UTSENS)
	$(UTSENS) check-default $(LIB)

signoff:
	signoff run signoff/utsens.toml

pending: $(UTSENS)
	$(UTSENS) pending signoff/pending

check: test
	mkdir -p build
	$(MAKE) discover
	$(MAKE) lib
	$(MAKE) check-default
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build
