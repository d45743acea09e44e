PYTHON ?= python3
VENV := .venv
UTSENS := $(VENV)/bin/utsens
# nproc also reads OpenMP's thread limits, which a caller may set to 1 for its own simulations
# (the fault builds that signoff runs took one worker); the workers follow the cores this process may use
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CORNERS ?= tt ff ss
CORNER := tt
LIB := build/lib/utsens_$(CORNER).lib
SAMPLE := build/lib/utsens_sample_$(CORNER).lib
THREE_STATE_SAMPLE := build/lib/utsens_three_state_$(CORNER).lib
SEQUENTIAL_SAMPLE := build/lib/utsens_sequential_$(CORNER).lib
PROBES := build/report/probes_$(CORNER).csv
CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
# the cells that signoff judges, from the locked limits, less those that signoff/pending lists as absent
SIGNOFF_CELLS := $(shell $(PYTHON) -c "import re, tomllib; \
    absent = re.findall(r'^utsens:liberty:(\S+)/tt/present\s', open('signoff/pending').read(), re.M); \
    print(*[cell for cell in tomllib.load(open('signoff/utsens.limits.toml', 'rb'))['library']['cells'] \
            if cell not in absent])")
# the corner sample, from its locked limits, less the cells that signoff/pending lists as absent at a corner
SAMPLE_CORNERS := $(shell $(PYTHON) -c "import tomllib; \
    print(*[corner['name'] for corner in tomllib.load(open('signoff/utsens_corners.limits.toml', 'rb'))['corner']])")
CORNER_CELLS := $(shell $(PYTHON) -c "import re, tomllib; \
    absent = re.findall(r'^utsens_corners:liberty:(\S+)/\w+/present\s', open('signoff/pending').read(), re.M); \
    print(*[cell for cell in tomllib.load(open('signoff/utsens_corners.limits.toml', 'rb'))['library']['cells'] \
            if cell not in absent])")

empty :=
space := $(empty) $(empty)
comma := ,
export PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

.PHONY: install lib corner-sample sample update-sample test discover effort check-default rank rank-corners map sdf \
    signoff report pending check bench clean \
    fault-lib fault-default fault-rank

install: $(UTSENS)

$(UTSENS): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# MAIN JOB
# One library a corner; each run prints its points, CPU and wall time
lib: $(UTSENS)
	for corner in $(CORNERS); do \
	    $(UTSENS) liberty --cells cells.txt -o build/lib/utsens_$$corner.lib --corner $$corner -j $(JOBS) \
	        --report build/report/liberty_$$corner.txt --probes build/report/probes_$$corner.csv || exit 1; done

# The locked sample of cells at the fast and slow corners, which CI builds in place of their whole libraries
corner-sample: $(UTSENS)
	test -n "$(CORNER_CELLS)" || { echo "no cells from signoff/utsens_corners.limits.toml less the present rows of signoff/pending" >&2; exit 1; }
	mkdir -p build
	printf '%s\n' $(CORNER_CELLS) > build/corner_cells.txt
	for corner in $(SAMPLE_CORNERS); do \
	    $(UTSENS) liberty --cells build/corner_cells.txt -o build/lib/utsens_$$corner.lib --corner $$corner -j $(JOBS) \
	        --report build/report/liberty_$$corner.txt --probes build/report/probes_$$corner.csv || exit 1; \
	    $(UTSENS) check-effort build/lib/utsens_$$corner.lib --corner $$corner -j $(JOBS) \
	        | tee build/report/effort_$$corner.txt; done

# The committed samples liberty/utsens_sample_tt.lib, liberty/utsens_three_state_tt.lib and
# liberty/utsens_sequential_tt.lib are copies of these files (make update-sample). After make lib every
# point comes from the cache.
sample: $(UTSENS)
	$(UTSENS) liberty --cells liberty/sample_cells.txt -o $(SAMPLE) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/sample_$(CORNER).txt --probes build/report/sample_probes_$(CORNER).csv
	$(UTSENS) liberty --cells liberty/three_state_cells.txt -o $(THREE_STATE_SAMPLE) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/three_state_$(CORNER).txt --probes build/report/three_state_probes_$(CORNER).csv
	$(UTSENS) liberty --cells liberty/sequential_cells.txt -o $(SEQUENTIAL_SAMPLE) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/sequential_$(CORNER).txt --probes build/report/sequential_probes_$(CORNER).csv

update-sample: sample
	cp $(SAMPLE) $(THREE_STATE_SAMPLE) $(SEQUENTIAL_SAMPLE) liberty/

# CHECKS
# One pytest worker a core, a whole file to a worker; tests/conftest.py adds the pairs of files
# that share a second simulation
test: $(UTSENS)
	$(VENV)/bin/pytest -q -n $(JOBS) --dist loadfile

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
	for corner in $(CORNER) $(SAMPLE_CORNERS); do $(UTSENS) check-default build/lib/utsens_$$corner.lib || exit 1; done

# The sweep's points are the reference points of make lib, so after it they come from the cache.
rank: $(UTSENS)
	$(UTSENS) rank --cells cells.txt --exhaustive --corner $(CORNER) -j $(JOBS) \
	    --report build/report/rank_$(CORNER).md | tee build/report/rank_$(CORNER).txt

# The slowest and fastest vector of every arc at each corner's reference point, held to the sweep
rank-corners: $(UTSENS)
	$(UTSENS) rank --cells cells.txt --exhaustive --corners $(subst $(space),$(comma),$(strip $(CORNERS))) -j $(JOBS) \
	    --report build/report/rank_corners.md | tee build/report/rank_corners.txt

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
	signoff run signoff/utsens_corners.toml

report: $(UTSENS)
	$(UTSENS) report --signoff build/signoff/utsens --probes $(PROBES) --corner $(CORNER) -o build/report
	for corner in $(SAMPLE_CORNERS); do $(UTSENS) report --signoff build/signoff/utsens_corners \
	    --probes build/report/probes_$$corner.csv --corner $$corner -o build/report || exit 1; done

pending: $(UTSENS)
	$(UTSENS) pending signoff/pending

check: test
	mkdir -p build
	$(MAKE) discover
	$(MAKE) lib CORNERS=$(CORNER)
	$(MAKE) corner-sample
	$(MAKE) effort
	$(MAKE) sample
	$(MAKE) check-default
	$(MAKE) fault-lib
	$(MAKE) rank
	$(MAKE) rank-corners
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
