# utsens

utsens characterises standard cells of the IHP SG13G2 kit from their transistor netlists. It derives each cell's function, timing arcs and every sensitising side-input vector by switch-level evaluation, ranks the vectors of each arc by an Elmore estimate on the netlist's own R and C and confirms the slowest and fastest in ngspice, simulates every vector through libngspice, and writes Liberty with a `when` arc per vector and a default arc that takes the slowest vector at each table point.

## Set-up

Both commands need the kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), ngspice 45 with `libngspice.so`, Python 3.11 or 3.13 and GNU make. The first command creates `.venv` itself with the `python3` that comes first on the PATH (`PYTHON=...` picks another). CI passes under both versions.

| command | what it does |
|---|---|
| `make lib` | characterises the thirteen cells of `cells.txt` (the nine combinational cells, the three-state `sg13g2_ebufn_2` and `sg13g2_einvn_2`, and the sequential `sg13g2_dfrbp_1` and `sg13g2_dlhq_1`) at every corner of `CORNERS` (default `tt ff ss`) and writes `build/lib/utsens_CORNER.lib`, printing the points, CPU and wall time of each corner |
| `make check` | the test command: pytest on `JOBS` processes (`make test`), then, on the typical sample of the locked `signoff/utsens.limits.toml` (eleven cells, all but `sg13g2_mux2_1` and `sg13g2_dfrbp_1`), `utsens discover`, the typical library `build/lib/utsens_tt.lib`, the locked sample of cells at the fast and slow corners (`make corner-sample`), the effort check and each cell's fit (`make effort`), the three committed samples, the default-arc check, the library of the `first_vector` fault, the exhaustive rank sweep at the typical corner (`make rank`) and at every corner (`make rank-corners`), the Yosys mapping, the SPEF and SDF read back in OpenSTA (`make sdf`), the written constraint and pulse-width tables against direct searches at tt, ff and ss (`make check-constraints`), the timed paths against ngspice on CI's list of vectors (`make check-paths`), the three-state cells' paths through OpenSTA against ngspice (`make check-three-state`), the extracted sample of the locked `signoff/utsens_extracted.limits.toml` on Magic's netlists and its own checks (`make extracted-sample`, `make check-extracted`), `signoff run` on `signoff/utsens.toml`, `signoff/utsens_corners.toml` and `signoff/utsens_extracted.toml`, the error reports and the pending list, with each step's wall time |

`make release` is the release job, run outside CI before a release is cut and by every change of the cells, a deck, a measure, a search or the writer. It runs `make lib` on every cell of `cells.txt` at every corner of `CORNERS` into `build/release/lib/`, `utsens check-effort`, `utsens check-default` and `utsens check-constraints` on each library, `make check-three-state` at every corner, `utsens rank --corners` on every cell and the committed flip-flop sample, then `signoff run signoff/utsens_release.toml --release`. It writes `doc/release.md` whatever the verdict and exits with signoff's status, so `SIGNOFF FAIL` or `SIGNOFF ERROR` fails it.

`JOBS=N` sets the number of ngspice workers and of pytest processes (default: every core). `.ci/run` installs what it uses and runs `make check` with an empty HOME.

`make test` runs `.venv/bin/pytest -q -n $JOBS --dist loadfile`. pytest-xdist sends each test file whole to one process, so a module's fixtures run once, and `tests/conftest.py` keeps `tests/test_sequential_reference.py` with `tests/test_sequential.py` and `tests/test_three_state_reference.py` with `tests/test_three_state.py`, because each pair asks for the same second simulations and keeps them for the session. No test writes into the work tree, and each works in temporary folders of its own. A plain `.venv/bin/pytest` runs the same tests in one process.

`liberty/utsens_sample_tt.lib` is a committed sample of four cells (`sg13g2_inv_1`, `sg13g2_nand2_1`, `sg13g2_xnor2_1`, `sg13g2_o21ai_1`), `liberty/utsens_three_state_tt.lib` one of the two three-state cells, whose written disable, A to Z and enable tables `tests/test_three_state.py` reads, `liberty/utsens_latch_tt.lib` one of `sg13g2_dlhq_1`, `liberty/utsens_flipflop_tt.lib` one of `sg13g2_dfrbp_1`, whose written setup tables `tests/test_constraint_reference.py` reads, and `liberty/utsens_flipflop_ff.lib`, `_ss.lib` and `liberty/utsens_latch_ff.lib`, `_ss.lib` the same cells at the fast and slow corners. Each is written by `utsens liberty`, as its first line says. `make sample` writes the first three again into `build/lib/` from the cache of the typical library and signoff's `rebuilt` items of `signoff/utsens.toml` compare them in CI. The flip-flop is outside CI's sample, so `make release` writes its samples, and the latch's at ff and ss, into `build/release/lib/`, and the `rebuilt` items of `signoff/utsens_release.toml` compare them. `make update-sample` copies the first three in. `tests/test_constraint_walks.py` holds the setup and hold tables of the flip-flop and latch samples at the points of `tests/cases/constraint_walks.toml` to direct runs that bring the cell into its state through its inputs, with the constrained pin moved before the events or still since the DC point.

`make bench` runs the flow of commit a502f42 and the current flow side by side on the first three cells, each from an empty cache, and writes `build/bench/budget.md` with the runs, CPU time and ratios per cell, every point whose delay or slew moved by more than 0.2 ps, and the cost of 40 decks in the worker pool against batch ngspice. `make bench JOBS=8` at 756110d took 8 minutes on this 8-core machine. The bench is not part of CI.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 and `libngspice.so` | every simulation, through ctypes |
| `signoff` | the project's sign-off of the written Liberty (`signoff run signoff/utsens.toml`) |
| Yosys | mapping a design onto the written library (`synth/map.ys`) |
| Magic 8.3 | extracting the kit's cell layouts into netlists with their capacitors (`extract/cells.tcl`) |
| OpenSTA 3.1.0 (`sta`) | timing the mapped design under stated vectors, writing its SDF and reading the SDF and our SPEF back (`sta/paths.tcl`, `sta/vector_arcs.tcl`) |
| NumPy | the Elmore engine's network solve, installed into `.venv` by `make install` |
| matplotlib | the histograms of the error report, installed into `.venv` by `make install` |
| pytest and pytest-xdist | the tests, one process a core, installed into `.venv` by `make install` |

`signoff` is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make check` prints at the end. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the check.

## Commands

```
utsens discover sg13g2_a221oi_1 --netlist $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
utsens liberty --cells cells.txt -o build/lib/utsens_tt.lib
utsens effort sg13g2_mux2_1 --ref sg13g2_inv_1 --fanout 1,2,4,6,8
utsens check-effort build/lib/utsens_tt.lib
utsens rank sg13g2_nand4_1 --arc B:Y
utsens rank --cells cells.txt --exhaustive --report build/report/rank_tt.md
utsens rank --cells cells.txt --exhaustive --corners tt,ff,ss --report build/report/rank_corners.md
utsens replay HASH              # a cached deck rerun in batch ngspice
utsens check-default build/lib/utsens_tt.lib
utsens check-sdf build/lib/utsens_tt.lib build/synth/adder_mux.v
utsens check-paths build/lib/utsens_tt.lib build/synth/adder_mux.v --cases tests/cases/paths_adder_mux.toml
utsens check-constraints build/lib/utsens_tt.lib --corner tt --report build/report/constraints_tt.md
utsens capacitance-study build/lib/utsens_tt.lib build/synth/adder_mux.v --design tests/cases/paths_pin_loads.v
utsens extract sg13g2_inv_1 sg13g2_nand4_1 --folder build/extracted
utsens liberty --cells cells.txt --extracted build/extracted --start-from build/lib/utsens_tt.lib -o build/lib/utsens_tt_extracted.lib
utsens check-extracted build/lib/utsens_tt.lib build/lib/utsens_tt_extracted.lib --extracted build/extracted
utsens report                   # build/report/errors_tt.md and its histograms, after signoff run
utsens release-report           # doc/release.md, written by make release after signoff's release run
utsens pending signoff/pending
```

`python -m utsens` runs the same command line, and `utsens COMMAND --help` gives each option with its default. Every command checks its input files first and refuses one that is missing, not a file, unreadable, not UTF-8 text or empty, with one line that names it and exit 2, before any run. An unknown corner (the choices come from the corner table), a worker count below 1, a cell listed twice and an output that cannot be written are refused the same way. `discover` exits 1 when the derived function, three-state condition, arc set (with the three-state enable and disable arcs) or senses differ from the kit Liberty. An output that floats is a three-state output only where the inputs that float it are not those that decide its driven value; any other floating output stops the command. A cell whose outputs no single vector decides is walked through sequences of vectors, and its storage group (`ff` or `latch`, clock, data, clear and preset), its edge, clear and preset arcs and its constraint arcs, each with the edges of its tables, are compared with the kit too. `rank` orders the side vectors of gates, so it leaves the sequential cells out. `liberty` checks every cell of `--cells` in the kit's netlist, Liberty and LEF, and the library name taken from `-o`, before the first run. It exits non-zero when any ngspice run fails. An arc whose tables miss the bound between grid points is left out of the library and printed with its measured error. The sequential cells' setup, hold, recovery, removal and minimum pulse width are each found by bisection on the kit's constraint grid, which is then refined where interpolation misses, as the delay tables are. A setup, hold, recovery or removal is the later over its pin moved one vector before and its pin still since the DC point, and a pulse width is the widest over every state it protects. The run report lists every point that is not disturbed 30% short of its value. A constraint group with a point that cannot be found, or whose tables miss the bound between grid points, is left out and printed with its case or error. `liberty` also fits each input pin's logical effort g and parasitic delay p in the lecture's test chain and writes them, with the reference inverter's tau, through `define` as `utsens_logical_effort`, `utsens_parasitic_delay` and `utsens_tau_ps`. A pin whose fit misses a held-out fanout (3, 5 and 7) by more than 5% or 2 ps carries neither and is printed as a miss. `effort` prints that fit for one cell, with the lecture's g and p beside it for comparison only, read from the table installed with the package wherever the command is run (`--lecture FILE` reads another). It exits 1 when a held-out fanout misses. `check-effort` runs the held-out fanouts of every input pin of a written library again and exits 1 when a written g and p miss one, when a pin carries neither without a `release1:liberty_effort:CELL/PIN` row in `signoff/pending`, or when such a row names a pin that carries them. `rank` prints every vector of the arc with its Elmore estimate and, for the candidates, its ngspice delay at the reference point, then the delay, the arc's contamination delay and the cell's (with simultaneous inputs). With `--exhaustive` it runs every vector too and exits 1 when a confirmed pick is not the sweep's extreme. `check-sdf` writes the SPEF of a mapped design and has OpenSTA write its SDF, reads both back in a fresh OpenSTA, and exits 1 when a vector path moves by more than 1 ps or a `COND` is no `sdf_cond` of the library. Any warning of OpenSTA stops it. `check-paths` times a fixed list of vectors of a mapped design, a seeded draw (one vector for every input and edge unless `--vectors` gives more) and the named vectors of `--cases`, in OpenSTA with `sta/paths.tcl` and in batch ngspice on the design flattened to the kit's subcircuits, each without wires and with the SPEF's R and C. It classes each path from its ngspice run (class M when a side input of a stage moves by more than 10% of the supply inside that stage's window, class S otherwise) and exits 1 when a class-S path misses 10%, a class-M path misses 20%, a class of `--classes` (S and M unless it names fewer) has no path, OpenSTA gives a toggling output no report or no path, or an output never settles in ngspice; a run that fails or a file that does not parse stops it with exit 2. `make paths` runs it on the 256-vector draw outside CI. `check-constraints` (`make check-constraints`) runs the constraint search of `liberty` directly, each bracket centred on the written value, at the middle of every grid cell of every written constraint and pulse-width table, on the wider history of a setup, hold, recovery or removal, on every state that a pulse width protects at each grid point, and at the named points of `tests/cases/constraint_points.toml`. It exits 1 when the written table misses the search by more than 5% or 2 ps there (a pulse width only when it is short of a state's), and a named point of another corner or cell is printed as not run. `extract` runs Magic on the kit's layout and writes each cell's netlist in a canonical form, so two extractions give the same file. `liberty --extracted DIR` reads each cell from `DIR/CELL.spice`, and `--start-from LIB` starts each arc from that library's index and only probes it. `check-extracted` exits 1 when discover on Magic's netlist differs from discover on the kit's, when the shift of one `sg13g2_nand4_1` table entry from the plain library to the extracted one misses a second deck's by more than 0.5 points, or when the growth of `sg13g2_inv_1` A's capacitance misses the sum of Magic's capacitors on A by more than 25%. `make extracted` extracts and characterises `cells.txt` at every corner, a release job. `capacitance-study` (`make capacitance-study`, outside CI) takes both definitions of pin capacitance, the charge to the end of the run and the charge to the pin's delay threshold, on every input pin at two vectors and three slews, times the paths of a mapped design and of case designs with a library of each definition, with and without capacitance ranges, max and min, on one set of ngspice runs, and writes `doc/capacitance_study.md` with the definition it chooses.

Three-state outputs carry `three_state`, their rise and fall capacitance with the driver off, and `three_state_enable` and `three_state_disable` groups; Yosys's mapping leaves those cells out of ABC's library (`synth/map.ys`), and OpenSTA and Yosys read them through signoff. The method and the run budget are in `doc/method.md`, and the design review in `doc/design_review.rst`.

## Source layout

The package `src/utsens/` holds one subpackage for each step of the method. Each command's work is one function of its step, which takes plain arguments and returns its result. `cli.py` parses the command line, checks the input files, calls that function and prints. It starts no worker pool and imports nothing from `spice/`. At the top stay `cli.py`, `kit.py` (paths into the installed kit, the corner table, and the kit's cells and arcs), `errors.py` (the error every command reports on one line with exit 2) and `files.py` (the input and output file checks and the cells file).

| package | modules | step |
|---|---|---|
| `discovery/` | `netlist.py`, `switch.py`, `logic.py`, `extracted.py` | netlist graph, switch-level evaluation, function, arcs and vectors, Magic's extraction and its canonical form |
| `characterize/` | `timing.py`, `refinement.py`, `capacitance.py`, `cells.py`, `pick.py`, `probes.py`, `effort.py`, `lecture.py`, `library.py`, `effort_report.py`, `runs.py`, `extracted_checks.py`, `capacitance_study.py`, `constraint_checks.py` | stimuli and windows, index refinement, pin capacitance, one cell's tables, slowest and fastest picks, the probe file, the effort chain and its fit, the lecture's tables, the library build, the `effort` and `check-effort` commands, the worker pool on the kit and the replay of a cached deck, the checks of an extracted library, both capacitance definitions on every pin, the `check-constraints` command |
| `rank/` | `elmore.py`, `calibrate.py`, `confirm.py`, `report.py`, `cells.py` | Elmore estimate, its technology numbers, the ngspice confirmation and sweep, the rank report, the `rank` command |
| `spice/` | `ngspice.py`, `pool.py`, `cache.py`, `measure.py` | libngspice binding, worker pool, deck-hash cache, measure parsing |
| `liberty/` | `reader.py`, `header.py`, `writer.py`, `check.py` | Liberty reading, the header and table names, writing, the default-arc check and the written effort attributes |
| `reports/` | `errors.py`, `error_report.py`, `extracted.py`, `capacitance_study.py`, `release.py`, `provenance.py`, `pending.py` | error per arc class, the `report` command, the comparison of the extracted library with the plain one, the pin capacitance study, the `release-report` command, the commit a report names, the pending list |
| `paths/` | `verilog.py`, `vectors.py`, `wires.py`, `sta.py`, `annotation.py`, `flatten.py`, `simulate.py`, `classes.py`, `timed.py` | the mapped netlist, its vectors, the wire model and SPEF, OpenSTA runs and their reports, the `check-sdf` command, the flattened netlist and the SPEF read back, batch ngspice path runs and their waves, the stage walk and path classes, the `check-paths` command and its report |

The deck templates stay in `src/utsens/decks/`. The lecture's tables of g and p are package data, `src/utsens/characterize/lecture_effort.tsv`, and the same text is the test fixture `tests/fixtures/lecture_effort.tsv`. `tests/fixtures/lecture_tables.py` writes both from the lecture text outside the repository, CI does not run that command, and a test requires the two files to be equal byte for byte. `liberty/` imports nothing from the rest of the package, so a header error is a `LibertyError` that `kit.py` reports as a `KitError`. `tests/test_layout.py` holds these rules.
