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
LATCH_SAMPLE := build/lib/utsens_latch_$(CORNER).lib
PROBES := build/report/probes_$(CORNER).csv
CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
# Cells of a library build and of the steps that read one; make check passes the typical sample
CELLS ?= cells.txt
LIB_DIR ?= build/lib
REPORT_DIR ?= build/report
# the typical sample that CI builds and signoff judges, from the locked limits, less the present rows of signoff/pending
TYPICAL := build/typical_cells.txt
TYPICAL_CELLS := $(shell $(PYTHON) -c "import re, tomllib; \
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
RELEASE := build/release
# The extracted sample, from its locked limits, less a present row of signoff/pending
EXTRACTED_CELLS := $(shell $(PYTHON) -c "import re, tomllib; \
    absent = re.findall(r'^utsens_extracted:liberty:(\S+)/tt/present\s', open('signoff/pending').read(), re.M); \
    print(*[cell for cell in tomllib.load(open('signoff/utsens_extracted.limits.toml', 'rb'))['library']['cells'] \
            if cell not in absent])")
EXTRACTED_SAMPLE := $(EXTRACTED_CELLS:%=build/extracted/%.spice)
EXTRACTED_LIB := build/lib/utsens_tt_extracted.lib
GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
MAGIC_FILES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/*.tech)

empty :=
space := $(empty) $(empty)
comma := ,
export PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

.PHONY: install lib corner-sample sample update-sample test discover effort check-default rank rank-corners map sdf \
    check-paths paths capacitance-study extracted-sample check-extracted extracted fault-extracted fault-extracted-check \
    check-constraints check-three-state signoff report pending check bench clean \
    fault-lib fault-default fault-rank typical-cells release

install: $(UTSENS)

$(UTSENS): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# MAIN JOB
# One library a corner; each run prints its points, CPU and wall time
lib: $(UTSENS)
	for corner in $(CORNERS); do \
	    $(UTSENS) liberty --cells $(CELLS) -o $(LIB_DIR)/utsens_$$corner.lib --corner $$corner -j $(JOBS) \
	        --report $(REPORT_DIR)/liberty_$$corner.txt --probes $(REPORT_DIR)/probes_$$corner.csv || exit 1; done

# The cells file of the typical sample, written on every call so that it follows the lock and signoff/pending
typical-cells:
	test -n "$(TYPICAL_CELLS)" || { echo "no cells from signoff/utsens.limits.toml less the present rows of signoff/pending" >&2; exit 1; }
	mkdir -p build
	printf '%s\n' $(TYPICAL_CELLS) > $(TYPICAL)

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
# liberty/utsens_latch_tt.lib are copies of these files (make update-sample). After the typical library
# every point comes from the cache. Each holds cells of the typical sample only, so that CI builds no other.
sample: $(UTSENS)
	$(UTSENS) liberty --cells liberty/sample_cells.txt -o $(SAMPLE) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/sample_$(CORNER).txt --probes build/report/sample_probes_$(CORNER).csv
	$(UTSENS) liberty --cells liberty/three_state_cells.txt -o $(THREE_STATE_SAMPLE) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/three_state_$(CORNER).txt --probes build/report/three_state_probes_$(CORNER).csv
	$(UTSENS) liberty --cells liberty/latch_cells.txt -o $(LATCH_SAMPLE) --corner $(CORNER) -j $(JOBS) \
	    --report build/report/latch_$(CORNER).txt --probes build/report/latch_probes_$(CORNER).csv

update-sample: sample
	cp $(SAMPLE) $(THREE_STATE_SAMPLE) $(LATCH_SAMPLE) liberty/

# CHECKS
# One pytest worker a core, a whole file to a worker; tests/conftest.py adds the pairs of files
# that share a second simulation
test: $(UTSENS)
	$(VENV)/bin/pytest -q -n $(JOBS) --dist loadfile

discover: $(UTSENS) typical-cells
	mkdir -p build
	for cell in $(TYPICAL_CELLS); do $(UTSENS) discover $$cell --netlist $(CDL) > build/discover_$$cell.txt \
	    || { cat build/discover_$$cell.txt; exit 1; }; tail -n 1 build/discover_$$cell.txt; done

# The held-out fanouts of every written pin, then each cell's fit beside the lecture's figures;
# after the library every chain comes from the cache
effort: $(UTSENS)
	mkdir -p build/report
	$(UTSENS) check-effort $(LIB) --corner $(CORNER) -j $(JOBS) | tee build/report/effort_$(CORNER).txt
	grep -v '^\s*\(#\|$$\)' $(CELLS) | while read -r cell; do \
	    $(UTSENS) effort $$cell --corner $(CORNER) -j $(JOBS) || exit 1; done | tee build/report/effort_cells_$(CORNER).txt

check-default: $(UTSENS)
	for corner in $(CORNER) $(SAMPLE_CORNERS); do $(UTSENS) check-default build/lib/utsens_$$corner.lib || exit 1; done

# The sweep's points are the reference points of the library, so after it they come from the cache.
rank: $(UTSENS)
	$(UTSENS) rank --cells $(CELLS) --exhaustive --corner $(CORNER) -j $(JOBS) \
	    --report build/report/rank_$(CORNER).md | tee build/report/rank_$(CORNER).txt

# The slowest and fastest vector of every arc at each corner's reference point, held to the sweep
rank-corners: $(UTSENS)
	$(UTSENS) rank --cells $(CELLS) --exhaustive --corners $(subst $(space),$(comma),$(strip $(CORNERS))) -j $(JOBS) \
	    --report $(REPORT_DIR)/rank_corners.md | tee $(REPORT_DIR)/rank_corners.txt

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

# OpenSTA's arrival of each vector path of the mapped design against ngspice on its transistors, without
# and with the SPEF, by class: CI's draw of one vector for every input and edge (seed 1) and the two
# named cases of design review row T2
PATH_CASES := tests/cases/paths_adder_mux.toml
check-paths: $(UTSENS)
	mkdir -p build/report
	$(UTSENS) check-paths $(LIB) build/synth/adder_mux.v --cases $(PATH_CASES) --folder build/paths -j $(JOBS) \
	    --report build/report/paths.md | tee build/report/paths_$(CORNER).txt

# The A to Z paths of the three-state cells against ngspice, each cell alone into 2 fF (three_state_load) and
# a path of real cells through both into 50 fF with a 600 ps ramp (three_state_path), with TE_B held low.
# Neither design has a reconvergent path, so class S is the only class that must hold one. Every design and
# corner runs before the status is returned.
THREE_STATE_DESIGNS := load path
THREE_STATE_CORNERS ?= $(CORNER)
THREE_STATE_DIR ?= build/three_state
check-three-state: $(UTSENS)
	mkdir -p $(REPORT_DIR)
	status=0; for corner in $(THREE_STATE_CORNERS); do for design in $(THREE_STATE_DESIGNS); do \
	    $(UTSENS) check-paths $(LIB_DIR)/utsens_$$corner.lib tests/cases/three_state_$$design.v \
	        --sdc tests/cases/three_state_$$design.sdc --cases tests/cases/paths_three_state_$$design.toml \
	        --classes S --corner $$corner --folder $(THREE_STATE_DIR)/$${design}_$$corner -j $(JOBS) \
	        --report $(REPORT_DIR)/three_state_$${design}_$$corner.md \
	        | tee $(REPORT_DIR)/three_state_$${design}_$$corner.txt || status=1; done; done; exit $$status

# The 256-vector draw and the named cases, outside CI; its figures stand in doc/method.md
paths: $(UTSENS)
	mkdir -p build/report
	$(UTSENS) check-paths $(LIB) build/synth/adder_mux.v --vectors 256 --cases $(PATH_CASES) --folder build/paths_256 \
	    -j $(JOBS) --report build/report/paths_256.md | tee build/report/paths_256_$(CORNER).txt

# The written constraint and pulse-width tables against the constraint search run directly: the middle of
# every grid cell, every state a pulse width protects at each grid point, and the named points. make check
# runs it on the typical library and the corner sample, whose only sequential cell is the latch.
CONSTRAINT_CASES := tests/cases/constraint_points.toml
CONSTRAINT_CORNERS ?= $(CORNER) $(SAMPLE_CORNERS)
check-constraints: $(UTSENS)
	mkdir -p $(REPORT_DIR)
	for corner in $(CONSTRAINT_CORNERS); do \
	    $(UTSENS) check-constraints $(LIB_DIR)/utsens_$$corner.lib --corner $$corner --cases $(CONSTRAINT_CASES) \
	        -j $(JOBS) --report $(REPORT_DIR)/constraints_$$corner.md | tee $(REPORT_DIR)/constraints_$$corner.txt \
	        || exit 1; done

# The pin capacitance study: both definitions on every pin of the nine cells and on the timed paths of the
# mapped design and the case design, and doc/capacitance_study.md. Outside CI.
capacitance-study: $(UTSENS)
	grep -v '^\s*\(#\|$$\)' cells.txt | head -n 9 > build/study_cells.txt
	$(UTSENS) capacitance-study $(LIB) build/synth/adder_mux.v --cases $(PATH_CASES) --design tests/cases/paths_pin_loads.v \
	    --cells build/study_cells.txt -j $(JOBS) -o doc/capacitance_study.md

# EXTRACTED NETLISTS
# One Magic run extracts every cell of the sample; the netlists follow the layout, Magic's files and the script
$(EXTRACTED_SAMPLE) &: $(GDS) $(MAGIC_FILES) extract/cells.tcl | $(UTSENS)
	$(UTSENS) extract $(EXTRACTED_CELLS) --folder build/extracted

# The extracted sample at tt, each arc starting from the plain library's index
extracted-sample: $(UTSENS) $(EXTRACTED_SAMPLE)
	mkdir -p build/report
	printf '%s\n' $(EXTRACTED_CELLS) > build/extracted_cells.txt
	$(UTSENS) liberty --cells build/extracted_cells.txt --extracted build/extracted --start-from $(LIB) \
	    -o $(EXTRACTED_LIB) --corner tt -j $(JOBS) --report build/report/liberty_tt_extracted.txt \
	    --probes build/report/probes_tt_extracted.csv

# discover on Magic's netlists, the shift of one table entry against a second deck, and the pin capacitance
check-extracted: $(UTSENS)
	$(UTSENS) check-extracted $(LIB) $(EXTRACTED_LIB) --extracted build/extracted --folder build/extracted_check \
	    | tee build/report/check_extracted_tt.txt

# Every cell of cells.txt extracted and characterised at every corner of CORNERS, each corner starting
# from its plain library (make lib). A release job, not in CI.
extracted: $(UTSENS)
	$(UTSENS) extract --cells $(CELLS) --folder build/extracted
	for corner in $(CORNERS); do \
	    $(UTSENS) liberty --cells $(CELLS) --extracted build/extracted --start-from $(LIB_DIR)/utsens_$$corner.lib \
	        -o $(LIB_DIR)/utsens_$${corner}_extracted.lib --corner $$corner -j $(JOBS) \
	        --report $(REPORT_DIR)/liberty_$${corner}_extracted.txt \
	        --probes $(REPORT_DIR)/probes_$${corner}_extracted.csv || exit 1; done

signoff:
	signoff run signoff/utsens.toml
	signoff run signoff/utsens_corners.toml
	signoff run signoff/utsens_extracted.toml

report: $(UTSENS)
	$(UTSENS) report --signoff build/signoff/utsens --probes $(PROBES) --corner $(CORNER) -o build/report \
	    --extracted-lib $(EXTRACTED_LIB)
	for corner in $(SAMPLE_CORNERS); do $(UTSENS) report --signoff build/signoff/utsens_corners \
	    --probes build/report/probes_$$corner.csv --corner $$corner -o build/report || exit 1; done

pending: $(UTSENS)
	$(UTSENS) pending signoff/pending

# Each step prints its wall time, so a CI log gives the run budget of doc/method.md
STEP = @start=$$(date +%s); $(MAKE) --no-print-directory $(2); echo "step $(1): $$(( $$(date +%s) - start )) s"

check: $(UTSENS)
	mkdir -p build
	$(call STEP,test,test)
	$(call STEP,discover,discover)
	$(call STEP,lib,typical-cells lib CORNERS=$(CORNER) CELLS=$(TYPICAL))
	$(call STEP,corner-sample,corner-sample)
	$(call STEP,effort,effort CELLS=$(TYPICAL))
	$(call STEP,sample,sample)
	$(call STEP,check-default,check-default)
	$(call STEP,check-constraints,check-constraints)
	$(call STEP,fault-lib,fault-lib)
	$(call STEP,rank,rank CELLS=$(TYPICAL))
	$(call STEP,rank-corners,rank-corners CELLS=$(TYPICAL))
	$(call STEP,map,map)
	$(call STEP,sdf,sdf)
	$(call STEP,check-paths,check-paths)
	$(call STEP,check-three-state,check-three-state)
	$(call STEP,extracted-sample,extracted-sample)
	$(call STEP,check-extracted,check-extracted)
	$(call STEP,fault-extracted,fault-extracted)
	$(call STEP,signoff,signoff)
	$(call STEP,report,report)
	$(call STEP,pending,pending)

# RELEASE
# Every cell of cells.txt at every corner on every core, each library's own checks, the picks at every
# corner, and signoff's release bars on the three libraries; doc/release.md is written whatever the verdict,
# and the job exits with signoff's status. Not in CI.
release: $(UTSENS)
	mkdir -p $(RELEASE)/report
	$(MAKE) --no-print-directory lib CELLS=cells.txt LIB_DIR=$(RELEASE)/lib REPORT_DIR=$(RELEASE)/report
	for corner in $(CORNERS); do \
	    $(UTSENS) check-effort $(RELEASE)/lib/utsens_$$corner.lib --corner $$corner -j $(JOBS) \
	        | tee $(RELEASE)/report/effort_$$corner.txt; \
	    $(UTSENS) check-default $(RELEASE)/lib/utsens_$$corner.lib || exit 1; done
	$(MAKE) --no-print-directory check-constraints CONSTRAINT_CORNERS="$(CORNERS)" LIB_DIR=$(RELEASE)/lib \
	    REPORT_DIR=$(RELEASE)/report
	$(MAKE) --no-print-directory check-three-state THREE_STATE_CORNERS="$(CORNERS)" LIB_DIR=$(RELEASE)/lib \
	    REPORT_DIR=$(RELEASE)/report THREE_STATE_DIR=$(RELEASE)/three_state
	$(MAKE) --no-print-directory rank-corners CELLS=cells.txt REPORT_DIR=$(RELEASE)/report
	for corner in $(CORNERS); do for sample in flipflop latch; do \
	    $(UTSENS) liberty --cells liberty/$${sample}_cells.txt -o $(RELEASE)/lib/utsens_$${sample}_$$corner.lib \
	        --corner $$corner -j $(JOBS) --report $(RELEASE)/report/$${sample}_$$corner.txt \
	        --probes $(RELEASE)/report/$${sample}_probes_$$corner.csv || exit 1; done; done
	status=0; signoff run signoff/utsens_release.toml --release | tee $(RELEASE)/signoff.txt || status=$$?; \
	    $(UTSENS) release-report --signoff build/signoff/utsens_release --reports $(RELEASE)/report \
	        --corners $(subst $(space),$(comma),$(strip $(CORNERS))) -o doc/release.md; \
	    exit $$status

# FAULTS
# The [[fault]] entries of signoff/utsens.toml run these in signoff's copies of the project. The clean
# copy runs only the command, so make check writes the unpatched library first, from the cache. The
# copy's own sources go first on the path, because the venv's editable install names the original folder.
# The patched build reads the copy's build/cache on purpose: a result is keyed by its deck's content, and
# the patch changes a pick, not a deck, so only the points that the patched picks move to are simulated.
# Any change to a deck or its models changes the key, so the cache can never give a patched flow a stale run.
FAULT_UTSENS := PYTHONPATH=src $(VENV)/bin/python -m utsens.cli
FAULT_LIB := build/fault/utsens_first_vector_$(CORNER).lib

fault-lib:
	$(FAULT_UTSENS) liberty --cells tests/cases/first_vector_cells.txt -o $(FAULT_LIB) --corner $(CORNER) \
	    -j $(JOBS) --report build/fault/liberty_$(CORNER).txt --probes build/fault/probes_$(CORNER).csv

fault-default:
	$(FAULT_UTSENS) check-default $(FAULT_LIB)

fault-rank:
	$(FAULT_UTSENS) rank sg13g2_a221oi_1 --arc C1:Y --exhaustive --corner $(CORNER) -j $(JOBS)

# The extracted_no_capacitors entry of signoff/utsens_extracted.toml: sg13g2_nand4_1 alone on Magic's netlist.
# make check writes it unpatched from the cache; the patched copy simulates it without Magic's capacitors.
FAULT_EXTRACTED := build/fault/utsens_tt_extracted_nand4.lib
fault-extracted:
	mkdir -p build/fault
	printf 'sg13g2_nand4_1\n' > build/fault/extracted_cells.txt
	$(FAULT_UTSENS) liberty --cells build/fault/extracted_cells.txt --extracted build/extracted --start-from $(LIB) \
	    -o $(FAULT_EXTRACTED) --corner tt -j $(JOBS) --report build/fault/liberty_tt_extracted.txt \
	    --probes build/fault/probes_tt_extracted.csv

fault-extracted-check:
	$(FAULT_UTSENS) check-extracted $(LIB) $(FAULT_EXTRACTED) --extracted build/extracted --only shift \
	    --folder build/fault/extracted_check

# BENCH
bench: $(UTSENS)
	$(VENV)/bin/python bench/budget.py -j $(JOBS)

clean:
	rm -rf build
