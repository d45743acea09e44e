PYTHON ?= python3
VENV := .venv
UTSENS := $(VENV)/bin/utsens
JOBS ?= $(shell nproc)
CORNER := tt
LIB := build/lib/utsens_$(CORNER).lib
SAMPLE := build/lib/utsens_sample_$(CORNER).lib
PROBES := build/report/probes_$(CORNER).csv
CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
# the cells that signoff judges, from the locked limits, less those that signoff/pending lists as absent
SIGNOFF_CELLS := $(shell $(PYTHON) -c "import re, tomllib; \
    absent = re.findall(r'^utsens:liberty:(\S+)/tt/present\s', open('signoff/pending').read(), re.M); \
    print(*[cell for cell in tomllib.load(open('signoff/utsens.limits.toml', 'rb'))['library']['cells'] \
            if cell not in absent])")

export PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

.PHONY: install lib sample update-sample test discover effort check-default rank map sdf signoff report pending check \
    bench clean \
    fault-lib fault-default fault-rank

install: $(UTSENS)

$(UTSENS): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# MAIN JOB
lib: $(UTSENS)
	$(UTSENS) liberty --cells cells.txt -o $(LIB) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/liberty_$(CORNER).txt --probes $(PROBES)

# The committed sample liberty/utsens_sample_tt.lib is a copy of this file (make update-sample).
# After make lib every point comes from the cache.
sample: $(UTSENS)
	$(UTSENS) liberty --cells liberty/sample_cells.txt -o $(SAMPLE) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/sample_$(CORNER).txt --probes build/report/sample_probes_$(CORNER).csv

update-sample: sample
	cp $(SAMPLE) liberty/

# CHECKS
test: $(UTSENS)
	$(VENV)/bin/pytest -q

discover: $(UTSENS)
	test -n "$(SIGNOFF_CELLS)" || { echo "no cells from signoff/utsens.limits.toml less the present rows of signoff/pending" >&2; exit 1; }
	mkdir -p build
	for cell in $(SIGNOFF_CELLS); do $(UTSENS) discover $$cell --netlist $(CDL) > build/discover_$$cell.txt \
	    || { cat build/discover_$$cell.txt; exit 1; }; tail -n 1 build/discover_$$cell.txt; done

# The held-out fanouts of every written pin, then each cell's fit beside the lecture's figures;
# after make lib every chain comes from the cache
effort: $(UTSENS)
	mkdir -p build/report
	$(UTSENS) check-effort $(LIB) --corner $(CORNER) -j $(JOBS) | tee build/report/effort_$(CORNER).txt
	grep -v '^\s*\(#\|$$\)' cells.txt | while read -r cell; do \
	    $(UTSENS) effort $$cell --corner $(CORNER) -j $(JOBS) || exit 1; done | tee build/report/effort_cells_$(CORNER).txt

check-default: $(UTSENS)
	$(UTSENS) check-default $(LIB)

# The sweep's points are the reference points of make lib, so after it they come from the cache.
rank: $(UTSENS)
	$(UTSENS) rank --cells cells.txt --exhaustive --corner $(CORNER) -j $(JOBS) \
	    --report build/report/rank_$(CORNER).md | tee build/report/rank_$(CORNER).txt

# synth/map.ys reads build/lib/utsens_tt.lib, the typical corner
map:
	mkdir -p build/synth
	rm -f build/synth/adder_mux.v build/synth/stat.txt
	yosys -q -l build/synth/map.log -s synth/map.ys
	cat build/synth/stat.txt

# SPEF of the mapped design and the SDF that OpenSTA writes, each read back by OpenSTA
sdf: $(UTSENS)
	mkdir -p build/report
	$(UTSENS) check-sdf $(LIB) build/synth/adder_mux.v --folder build/sta | tee build/report/sdf_$(CORNER).txt

signoff:
	signoff run signoff/utsens.toml

report: $(UTSENS)
	$(UTSENS) report --signoff build/signoff/utsens --probes $(PROBES) --corner $(CORNER) -o build/report

pending: $(UTSENS)
	$(UTSENS) pending signoff/pending

check: test
	mkdir -p build
	$(MAKE) discover
	$(MAKE) lib
	$(MAKE) effort
	$(MAKE) sample
	$(MAKE) check-default
	$(MAKE) fault-lib
	$(MAKE) rank
	$(MAKE) map
	$(MAKE) sdf
	$(MAKE) signoff
	$(MAKE) report
	$(MAKE) pending

# FAULTS
# The [[fault]] entries of signoff/utsens.toml run these in signoff's copies of the project. The clean
# copy runs only the command, so make check writes the unpatched library first, from the cache. The
# copy's own sources go first on the path, because the venv's editable install names the original folder.
FAULT_UTSENS := PYTHONPATH=src $(VENV)/bin/python -m utsens.cli
FAULT_LIB := build/fault/utsens_first_vector_$(CORNER).lib

fault-lib:
	$(FAULT_UTSENS) liberty --cells tests/cases/first_vector_cells.txt -o $(FAULT_LIB) --corner $(CORNER) \
	    -j $(JOBS) --report build/fault/liberty_$(CORNER).txt --probes build/fault/probes_$(CORNER).csv

fault-default:
	$(FAULT_UTSENS) check-default $(FAULT_LIB)

fault-rank:
	$(FAULT_UTSENS) rank sg13g2_a221oi_1 --arc C1:Y --exhaustive --corner $(CORNER) -j $(JOBS)

# BENCH
bench: $(UTSENS)
	$(VENV)/bin/python bench/budget.py -j $(JOBS)

clean:
	rm -rf build
