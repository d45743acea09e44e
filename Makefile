PYTHON ?= python3
VENV := .venv
UTSENS := $(VENV)/bin/utsens
JOBS ?= $(shell nproc)
CORNER := tt
LIB := build/lib/utsens_$(CORNER).lib
CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
# the cells that signoff judges, from the locked limits
SIGNOFF_CELLS := $(shell $(PYTHON) -c "import tomllib; \
    print(*tomllib.load(open('signoff/utsens.limits.toml', 'rb'))['library']['cells'])")

export PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

.PHONY: install lib test discover check-default signoff pending check bench clean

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
	test -n "$(SIGNOFF_CELLS)" || { echo "no cells in signoff/utsens.limits.toml" >&2; exit 1; }
	mkdir -p build
	for cell in $(SIGNOFF_CELLS); do $(UTSENS) discover $$cell --netlist $(CDL) > build/discover_$$cell.txt \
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

# BENCH
bench: $(UTSENS)
	$(VENV)/bin/python bench/budget.py -j $(JOBS)

clean:
	rm -rf build
