# Characterisation method

utsens characterises a cell from the kit's own SPICE netlist (`sg13g2_stdcell.spice`), the same netlist that signoff simulates, with the device models of `cornerMOSlv.lib`. Every number in the written Liberty comes from a completed ngspice run of ours.

## Logic

The netlist parser (`discovery/netlist.py`) reads the CDL and the SPICE netlist. The switch-level evaluator (`discovery/switch.py`) splits the devices into channel-connected components, evaluates each for every input vector, and derives the truth table of each output. From it we write the function as a minimal sum of products and list, for every input and output, each side-input vector that sensitises the arc, with its own sense. `utsens discover` compares the function, the arc set and the senses with the kit Liberty and exits 1 on any difference. The kit's `when` lists are shorter than ours on some arcs (`sg13g2_a221oi_1` C1 has 9 sensitising vectors and the kit lists 5). `discover` prints the vectors the kit lacks as information.

## Runs

Each run simulates one edge of one input, with the side inputs held at one vector and one load on the output, from the DC operating point of the before state. The input is a straight ramp whose full swing is the table slew times the slew derate over the share of the swing between the slew thresholds (`slew / 0.6` for this kit). Delay runs from the input's threshold crossing to the output's last crossing, and slew is the output's last lower-to-upper crossing time divided by the derate. The thresholds, derate and units are read from the kit Liberty's header.

The first point of each stimulus family (one input, edge, side vector and output edge) runs with the fallback window. Its stop time is the ramp plus `0.5 * ramp + 3 * 10 kOhm * (load + 5 fF) + 50 ps`, and its maximum step is a thousandth of that stop time, with `reltol=1e-3`. Every run also measures `finish`, the output's last crossing of its far slew threshold. In the 7,752 timing decks of a run of a502f42 on the first three cells (`-j 8`, empty cache), that crossing, read as the target time of the transition measure, lies at a median 40% of the stop time (90th percentile 51%), so the fallback spends most of its steps on a settled output.

Every later point of the family takes its window from the nearest point of the family already measured, by distance in log slew and log load. That point's finish, as a share of its own fallback span, is applied to this point's fallback span with a margin of 1.3, and the run never stops inside the input ramp. The maximum step stays the fallback's, so the step where the output moves is the same as before and only the settled tail is cut. A run whose output has not crossed then falls back to the fallback window, which is doubled at most three times before the command fails. Pin-capacitance runs integrate the input's charge to the stop time, so they always take the fallback.

The window depends only on points measured earlier in the same arc, in a fixed order, so a rerun renders the same decks and finds them in the cache. Halving the maximum step moves delay and slew by less than 0.2 ps at the two extreme grid corners of `sg13g2_inv_1` and `sg13g2_a221oi_1`, both with the fallback window and with a window from a neighbouring grid point. At those corners the windowed runs give the fallback's delay and slew to within 0.001 ps (`tests/test_characterize.py`).

The stimuli and windows are built in `characterize/timing.py`, and the runs go through the worker pool and cache of `spice/`. Each worker process holds one libngspice with `set num_threads=1`, loads a cell's circuit once, and runs each point by `alter`, `tran` and `meas`, followed by `destroy all`. The pool sends a chunk of points to the worker that already has its circuit loaded unless another worker has less work queued by more than a load's worth. Points follow one another with no ngspice `reset`, which re-parses the circuit and took about a quarter of the CPU of a flip-flop run: every job alters each source and load of its circuit, and ngspice solves the operating point of each transient afresh. On 585 cached decks (385 drawn from the cache of a whole library, 200 of `sg13g2_dfrbp_1`'s constraint runs) each run without a reset gave its cached output line for line, bar ngspice's wall-clock progress lines, for 10% and 29% less CPU. `tests/test_spice.py` runs three points on one worker in two orders and holds their measures to batch ngspice on each stand-alone deck, digit for digit. A run is cached under the SHA-256 of its stand-alone deck, the ngspice version and the digests of `.spiceinit`, every model file reached through `.lib` and `.include`, and every `.osdi` file. A run that stopped before its output crossed is cached as well, with its raw lines like any other, because that is the outcome of its deck and a warm cache must grow the window as ngspice did. Every other failed run stops the command and is never cached. That covers an ngspice error line, a line the parser does not know, a missing or non-finite measure, a worker that dies and a libngspice version other than the cache's. The stored lines are parsed again on every use, so a change to the measure parser is never hidden by the cache. `utsens replay HASH` reruns the stand-alone deck in batch ngspice.

## Tables

The table indices (`characterize/refinement.py`) start from the cell's own kit indices, with three log-spaced loads added inside the first load interval. The index is then refined on the slowest vector of each output edge, picked at the reference point (the middle entry of each index).

- Probes lie on the four table edges and on the middle row and column of the first index. These lines stay grid lines as points are added. The first round places one probe at the linear middle of every interval along them, which is where a table is read between points.
- The grid of a round runs before its probes, so every probe has measured neighbours to size its window.
- Where bilinear interpolation misses a probe by more than half the specification's bound for unseen points (2.5% or 1 ps), the interval is split at the probe. The probe's runs are then points of the grid and are not run again.
- Later rounds probe only the two halves of each interval just split. An interval that was not split keeps its probe, because interpolation along a grid line depends only on the two points that bound it.
- Refinement stops when every probe is within half the bound, or when no interval that still misses can be split because its axis holds 16 points. The limit applies to each axis on its own, and where an axis has room for fewer points than it has intervals that miss, those that miss by the most (as a share of the bound) are split first, the lower on a tie. The middles of a constraint table's grid cells (see Constraints) are still split from the lowest.
- An arc with a final probe outside the full bound (5% or 2 ps) is left out of the library and printed with its error. A cell is left out only when every arc is.

Every sensitising vector then runs on the final grid and gets its own `when` arc with a matching `sdf_cond`. The default arc takes, separately for each of its four tables, the slowest vector at each point. `utsens check-default` holds every default table of the written library to that rule, because signoff only holds a default arc with `when` twins between its fastest and slowest states.

Pin capacitance (`characterize/capacitance.py`) is the charge drawn from the input's source over its edge, to the end of the run, divided by the supply, at the middle slew and load with the side inputs at the pin's slowest vector. The same run also measures a second definition, the charge the pin draws until it crosses its delay threshold divided by the threshold voltage (half the supply); the study below compared the two on the timed paths, and the library writes the first. A separate AC deck at the two DC states of the edge, with the output held, gives the input and coupling capacitances. Their sum predicts the charge over swing, because the output swings the other way and its coupling sees twice the supply. On `sg13g2_nand4_1` B the charge gives 3.658 fF and the AC prediction 3.751 fF. The plain small-signal input capacitance alone (2.62 fF) is 40% below the charge, so the test that compares those two is kept as a listed miss (`xfail`).

## Pin capacitance study

`utsens capacitance-study` (`make capacitance-study`, outside CI, `reports/capacitance_study.py`) took both definitions for every input pin and edge of the nine combinational cells, at the slowest and fastest side vector of the pin's first arc and at the smallest, middle and largest slew of the kit's index (250 runs), and timed the paths of `build/synth/adder_mux.v` (the 256-vector draw and the two named cases) and of the case design `tests/cases/paths_pin_loads.v`, whose nets load `sg13g2_xnor2_1` and `sg13g2_buf_8` inputs (all 20 of its vectors), on one set of ngspice runs, with a copy of the typical library written with each definition, with and without `rise_capacitance_range` and `fall_capacitance_range` over the vectors and slews studied, max and min. Its report, `doc/capacitance_study.md`, was written by that command at bbda3a9. `sg13g2_mux2_1` is not in the typical library, so its pins stand in the per-pin table and on no timed path; the report names such a cell from the commit after af7e37b on, and the committed report, written before it, does not.

- **Per pin.** The charge to the threshold is 0.64 to 0.96 of the charge to the end on every pin but one, and its spread over vectors and slews is larger (on `sg13g2_inv_1` A rising, 2.742 to 2.880 fF against 3.748 to 3.749 fF). On `sg13g2_xnor2_1` B falling it reaches 1.16 of it, the pin that draws charge and returns part of it later.
- **On the paths** (437 paths in each wiring): with the charge to the end, medians +0.76% without and +0.25% with wires, the worst class-S path +6.64% and the worst class-M path +12.09% (0.66 and 0.60 of their bounds); with the charge to the threshold, medians -2.88% and -3.03%, the worst class-S path -9.03% and class-M path +5.34% (0.90 and 0.27). The smaller pin figure moves the median path from about +0.8% slow in OpenSTA to about 3% fast, and brings the worst class-S path within 1 point of its 10% bound.
- **The choice.** The path gate judges a path against its class bound, so the study takes each definition's worst path as a share of that bound: 0.66 for the charge to the end, 0.90 for the charge to the threshold, further apart than the paths' resolution (0.03 points, the largest change of a path's error between CI's list at 500 and 2,000 steps). The charge to the end stays written, and no `[models] differs` is declared. Taken as a plain percentage over both classes, the worst errors would be 12.09% and 9.03%, and that reading would have chosen the charge to the threshold through a class-M path whose error comes from its switching side input, not from a pin's capacitance.
- **Ranges**, as a measurement: OpenSTA 3.1.0 times the max paths with each range's greatest value and the min paths with its least. With the charge to the end they move the worst max path by 0.04 points and the min medians to -0.14% and -0.47%; with the charge to the threshold, the min paths' worst class-S path goes to -11.38%, past its bound. None is written.

## Rank

`utsens rank CELL --arc IN:OUT` (or `--all`) orders the sensitising vectors of an arc by an Elmore estimate, runs the ones near each extreme in ngspice, and prints the slowest as the arc's delay and the fastest as its contamination delay. Both picks go through `pick.slowest` and `pick.fastest` (`characterize/pick.py`), the functions that the Liberty writer uses for the default arc. The runs are made at the reference point, the middle entry of the slew index and of the load index with its added loads (329.4 ps and 39 fF on the cells with the kit's 300 fF grid), so they are the same decks as the reference runs of `make lib`.

The Elmore engine (`rank/elmore.py`) reads the `.spice` netlist. An on device is a resistor of `rsq * L / W / m`. A net carries the gate capacitance of the devices it drives, the junction capacitance of the drains and sources on it (from AD, AS, PD and PS) and its external load. A device without AD, AS, PD or PS, which is every device of the kit CDL, is refused with its file and line.

- The time constant of a stage output is the first moment of the network of on devices rooted at the rail it moves to, `sum over k of (G^-1)[out, k] * C_k`. On a tree this is the lecture's shared-path sum, and a node beyond the output is weighted by the resistance up to the output only.
- In the lecture's mode the network is the on devices of the conducting polarity, and every node they reach counts. The switching mode adds the on devices of the opposing network that do not touch its rail, and counts their nodes only where they switch.
- A stage starts when the latest of its switching gate nets arrives, and its output arrives `ln 2 * tau` later. An arc's estimate is the arrival at the cell output.

The unit tests recompute the lecture's results on unit-sized netlists in `tests/cases/`: the NAND2 worst rise `(6+4h)RC` and worst fall `(7+4h)RC` for h = 1 and 4, the n-input NAND parasitic delay `(n^2/2 + 5n/2)RC` for n = 2 to 6, and the switching mode's NAND2 rise with the bottom input falling, `(8+4h)RC`.

The figures come from twelve runs of `rank/calibrate.py` at the corner, cached like every other run. Those below were printed by `utsens rank` in the work tree at cc9973a and again at 28eb775.

| polarity | rsq (kOhm/sq) | gate (fF/um2) | junction area (fF/um2) | junction perimeter (fF/um) |
|---|---|---|---|---|
| nmos | 17.99 | 12.99 | 0.827 | 0.022 |
| pmos | 34.21 | 10.99 | 0.721 | 0.030 |

- `rsq` is taken from a device of the `sg13g2_inv_1` sizes discharging (or charging) 20 fF and 60 fF after a 5 ps gate step, as `(t50(60 fF) - t50(20 fF)) / (ln 2 * 40 fF)`. The device's own drain and the gate step drop out of the difference.
- Gate capacitance is the gate's charge over the full swing with source, drain and bulk at the rail. Junction capacitance is the drain's charge with the gate off, taken as the difference when AD or PD is doubled. Gate-drain overlap is therefore in neither figure. The drain charge of the calibration's junction run that AD and PD do not explain is 0.42 fF (nmos) and 0.48 fF (pmos), at 28eb775.
- In a separately written deck (`tests/test_calibrate.py`, run with `-s` at 28eb775) `sg13g2_inv_1` stepping into 100 fF takes 1.041 (falling) and 1.036 (rising) times the estimate, where the test allows 10%. Its input charge is 1.317 times the calibrated gate capacitance, where the test allows 1.2 to 1.45. The difference is the overlap, which the input edge sees at twice the swing.

A vector goes to ngspice when its estimate lies within 15% of the extreme, and at least two go for the slowest and for the fastest separately. On the nine cells this runs every vector of every arc of four vectors or fewer, so rank saves runs only on `sg13g2_a221oi_1` C1 to Y rising (6 of 9).

The cell's contamination delay follows the lecture's definition, the fastest output change for any input pattern. From the before state of each vector and edge, every other input that alone completes the edge switches with the arc's input, as long as the final state still gives the edge. On `sg13g2_xnor2_1` switching A and B together leaves Y where it was, so that cell has no such case. The fastest of these runs and of the arc's own vectors is printed as the cell's contamination delay. On `sg13g2_nand4_1` B to Y rising it is 134.74 ps with all four inputs falling together, against 272.65 ps for B alone, and the separately written batch deck `tests/cases/nand4_together.sp` gives 134.74 ps.

`make rank` runs the exhaustive sweep, every vector of every combinational arc and edge of the cells it is given (CI's typical sample in `make check`, every cell of `cells.txt` in `make release`) at the reference point (the sequential cells are left out), and fails when a confirmed pick is not the sweep's extreme. A pick agrees when its ngspice delay equals the extreme, so an exact tie counts as the same extreme. The sweep's extremes are found by code of its own, apart from the picker module that it checks. It writes `build/report/rank_tt.md`, which also lists the vector pairs that the estimate orders against ngspice and the arcs whose spread between vectors is within 5% or 2 ps.

In the work tree at cc9973a every pick of the 46 arcs and edges agreed with the sweep. Rank ran 89 of the 92 vectors and edges, and 54 simultaneous cases besides. In the switching mode the estimate ordered 5 pairs against ngspice and gave 14 pairs the same value where ngspice differed, on 8 of the 46 arcs and edges. The lecture's mode gave 8 and 29 pairs on 15, so `rank` uses the switching mode unless `--mode lecture` is given.

In `.ci/run` on a clean clone at 64b5963 (`JOBS=2`) the sweep agreed on every arc as well. `make rank` simulated 66 points there (12 calibration runs and 54 simultaneous cases) and took the 92 vectors and edges from the cache of `make lib`. signoff's two fault items took 95 s, most of it the 600 new runs of the patched `sg13g2_a221oi_1`, and the whole of `.ci/run` took 18 min 46 s.

The `first_vector` fault (`tests/faults/first_vector.patch`) makes `pick.slowest` return the first vector it is given. signoff's `arcs` check would pass the library it writes, because a default taken from one twin still lies between the fastest and slowest `when` states. Two `[[fault]]` entries hold it instead. `first_vector_default` rebuilds `sg13g2_a221oi_1` with the patch and must fail `utsens check-default`, and `first_vector_rank` must fail the exhaustive rank of C1 to Y. That arc spreads from 370.42 ps to 520.07 ps rising at the reference point, 5.76 times the bound.

## Effort

`utsens effort CELL` fits the lecture's linear delay model d = p + g·h for each input pin (`characterize/effort.py`, deck `decks/effort_chain.sp`). The pin is measured in the lecture's test chain, in which every cell holds its other inputs at the pin's slowest vector, the one with the largest mean of rise and fall delay at the reference point.

| instance | input | output | multiplier |
|---|---|---|---|
| driver | the ramp | `a` | 1 |
| cell under test | `a` | `y` | 1 |
| siblings | `a` | `s` | h − 1 |
| loads of the cell | `y` | `z` | h |
| loads of the loads | `z` | open | h² |
| loads of the siblings | `s` | open | h(h − 1) |

The driver thus drives h copies of the pin, as the cell under test does, and every copy's output carries h copies again, so h = Cout/Cin holds with each load's own Miller charge. A copy is one instance with ngspice's multiplier `m`, which scales every device of the subcircuit (in a batch ngspice run made while building bcf7f79, `m=4` on one `sg13g2_inv_1` drew the same charge to six digits as four instances). One run raises the ramp and lowers it 2 ns later, and the delay at h is the mean of the rise and fall delays from `a` to `y` at the kit's thresholds. A run in which `a`, `y`, `s` or `z` stands more than 5% of the supply off its rail at the second edge or at the end is run again with the half period doubled, at most three times, and then stops the command. The maximum step is a thousandth of the stop time. In batch runs of the chain decks of 9bfa70d at a 2 ns half period, a quarter of that step moved the mean delay of `sg13g2_inv_1` at fanout 1 by 0.01 ps and of `sg13g2_a221oi_1` A2 at fanout 8 by 0.003 ps. The outputs at the end of the chain drive only gates, so the operating point met a singular matrix on `sg13g2_o21ai_1` B1. Each node is therefore given its level with the input low through `.nodeset`.

The ramp into the driver is the kit's smallest slew (18.6 ps). The driver then hands the cell under test an edge of its own making. In runs made while building bcf7f79, the middle slew (329 ps) gave the inverter a p of 2.53, while from a twentieth of the smallest slew to twice it p stayed between 0.831 and 0.859 and tau within 0.05 ps.

tau is the slope of the reference inverter's line (`--ref`, default `sg13g2_inv_1`), whose g is 1 by definition. Every other pin's g is its slope over tau and p its intercept over tau. The fit is least squares over `--fanout` (default 1, 2, 4, 6 and 8) and refuses fewer than two distinct fanouts, a fanout below 1, a delay that is not a finite number and a slope that is not positive. Fanouts 3, 5 and 7 are never fitted. Each is run directly, and the fit must predict it within 5% or 2 ps.

`utsens liberty` writes the same fit, `utsens_logical_effort` and `utsens_parasitic_delay` on each input pin and `utsens_tau_ps` on the library, each declared by `define`. A pin whose fit misses a held-out fanout carries neither and is printed as a miss, and when the reference misses no pin carries them. `utsens check-effort` (`make effort`) reads a written library, runs the held-out chains of every input pin again, and fails when a written g and p miss, when a pin carries neither and no `release1:liberty_effort:CELL/PIN` row of `signoff/pending` gives its measured error, or when such a row names a pin that carries them.

In the work tree at 9bfa70d with the 2 ns half period of the next commit, tau was 13.60 ps and every one of the 23 input pins of the nine cells passed its held-out fanouts. The worst was `sg13g2_mux2_1` S at fanout 3 (−1.25%, 0.25 of the bound), whose line also has the largest root-mean-square residual (2.03 ps). The lecture's figures are printed beside ours for comparison only. They assume unit-sized gates, and the kit's cells are neither unit-sized nor, for `sg13g2_mux2_1` and `sg13g2_buf_8`, single-stage.

| cell | pin | g | p | lecture g | lecture p |
|---|---|---|---|---|---|
| `sg13g2_inv_1` | A | 1 | 0.851 | 1 | 1 |
| `sg13g2_buf_8` | A | 0.375 | 3.537 | | |
| `sg13g2_nand2_1` | A, B | 1.289, 1.303 | 1.542, 1.915 | 4/3 | 2 |
| `sg13g2_nor2_1` | A, B | 1.514, 1.474 | 2.222, 1.703 | 5/3 | 2 |
| `sg13g2_nand4_1` | A, B, C, D | 1.849, 1.870, 1.865, 1.872 | 3.317, 4.037, 4.504, 4.763 | 6/3 | 4 |
| `sg13g2_o21ai_1` | A1, A2, B1 | 2.185, 2.142, 1.556 | 4.305, 3.444, 2.502 | | |
| `sg13g2_a221oi_1` | A1, A2, B1, B2, C1 | 2.269, 2.323, 2.246, 2.298, 1.959 | 6.748, 7.408, 5.620, 6.308, 4.286 | | |
| `sg13g2_mux2_1` | A0, A1, S | 0.962, 0.963, 1.443 | 6.317, 6.305, 9.494 | 2 (data) | 4 |
| `sg13g2_xnor2_1` | A, B | 3.098, 2.862 | 3.775, 3.092 | 4 | 4 |

The gate type of the lecture's row is taken from the cell's derived truth table (`characterize/lecture.py`). A mux counts its data inputs, so its select has no tabulated g.

A separately written batch deck, `tests/cases/ring_inv_1.sp`, checks tau and p at one point. Its ring of eleven `sg13g2_inv_1` gives a stage delay of 26.39 ps (half the period over eleven), against (p_inv + 1)·tau = 25.17 ps from the fit, 4.8% apart where `tests/test_effort_ring.py` allows 15%. The same test takes tau and p from the inverter's chain delays at fanouts 1 and 8 alone, by the two-point formula, and holds the fit to them within 1%.

## Run budget

CI characterises a fixed sample of cells, and the whole library at every corner is the release job (see Release). The typical sample is the locked `signoff/utsens.limits.toml`, eleven of the thirteen cells, without `sg13g2_mux2_1` and `sg13g2_dfrbp_1`. `make check` writes it to `build/typical_cells.txt`, and discover, the library, `make effort`, `make rank` and `make rank-corners` read that file, so no step of CI builds a cell outside the sample (design review row D1). The committed samples that CI rebuilds hold sample cells only.

`make check` prints the wall time of each of its steps. The figures below are from `.ci/run` on a clean clone at 4605f0f, which starts every constraint search from the end of its history, with an empty HOME, `env -i` with the system's PATH (Python 3.13.5) and `JOBS=2`, pinned to two cores (`taskset -c 6,7`), while `make release` ran from its cache on the other six for its first three minutes and a Python 3.11 `make test` on two of them for another three. It ended with rc 0 in 3,101 s (51 min 41 s), within the specification's 60 minutes. At 55bfa27, before the histories, it took 3,154 s. Before the constraint tables were refined, at 7431e50, it took 1,782 s: the refinement and the constraint bench more than doubled the cost of the latch, which is most of the difference.

| step | wall | what ran |
|---|---|---|
| `make install` and the tool checks | 14 s | the venv and its packages from PyPI (the total less the steps below) |
| `make test` | 185 s | 1,534 passed and 5 expected failures on two pytest-xdist processes, the walk bench's nine points 38 s of it |
| `make discover` | 5 s | the eleven cells on the kit CDL |
| typical library | 919 s | 16,218 points, all but two simulated, 1,669 s of CPU |
| `make corner-sample` | 1,100 s | ff 6,778 points in 838 s of CPU and 476 s of wall time, ss 8,008 points in 1,135 s and 621 s, with the effort check at each |
| `make effort` | 6 s | the held-out fanouts and each cell's fit, from the cache |
| `make sample` | 10 s | the three committed samples, from the cache |
| `make check-default` | 1 s | tt, ff and ss |
| `make check-constraints` | 434 s | the latch's tables at tt, ff and ss (427, 319 and 464 rows, none missing the bound) |
| `make fault-lib` | 4 s | the unpatched library of `sg13g2_a221oi_1`, from the cache |
| `make rank` | 5 s | the exhaustive sweep at tt, from the cache |
| `make rank-corners` | 23 s | the picks and sweeps at ff and ss with their calibrations |
| `make map` and `make sdf` | 3 s | |
| `make check-paths` | 33 s | 22 vectors, 66 paths, 44 batch ngspice runs in 63 s of CPU on two workers |
| `make check-three-state` | 6 s | the two three-state designs, 32 batch ngspice runs |
| `make extracted-sample` | 84 s | Magic on the three cells, then 2,669 points, all simulated, in 157 s of CPU |
| `make check-extracted` and `make fault-extracted` | 4 s | discover, the shift check's two batch runs, the capacitance check; the fault's unpatched library from the cache |
| `make signoff` | 237 s | the three configurations, with the `faults` items: 123 s for the two of `signoff/utsens.toml`, 88 s for `extracted_no_capacitors` |
| `make report` and `make pending` | 28 s | |

Each copy that signoff makes for a fault holds `build/cache`, and the patched build reads it, as the Makefile states: a result is keyed by its deck's content, and the patch changes a pick, not a deck. In that run the patched library of `sg13g2_a221oi_1` took 4,086 points, of which 640 were simulated (the refinement runs and chains of the vectors that the patched pick moves to), in 69 s of wall time, and each round of copies took about 20 s. The 331 s of the `faults` item in the runs at 4191f38 that the repair started from were not spent on an empty cache: signoff copies every file of a project under 3 GB, as its copies of this run show, and the fault build at 4191f38 was the same. That run shared the machine with a second `.ci/run`, which also slowed the library (4,050 s of CPU for the thirteen cells, where the eleven took 1,417 s here and the thirteen 3,334 s on six workers at 4c91882), so the figures of the two runs are not a measure of the sample's saving alone. No further lever was needed, and the first window of the sequential delay runs was left as it is.

`make bench` (`bench/budget.py`) runs the flow of a502f42, checked out beside the work tree with `git worktree`, and the current flow on each of the three cells in turn, every run with an empty cache. The figures below are from `make bench JOBS=8` at 756110d on this machine (8 cores, ngspice-45). A run is a point simulated in ngspice, and CPU is the user and system time of the `utsens liberty` command with its workers.

| cell | arc-vector edges | runs a502f42 | runs now | CPU a502f42 (s) | CPU now (s) | CPU per arc-vector edge now (s) | CPU ratio |
|---|---|---|---|---|---|---|---|
| `sg13g2_inv_1` | 2 | 542 | 284 | 49.9 | 17.6 | 8.80 | 0.35 |
| `sg13g2_nand4_1` | 8 | 2,168 | 1,136 | 540.1 | 186.4 | 23.30 | 0.35 |
| `sg13g2_a221oi_1` | 42 | 5,062 | 4,036 | 1,442.4 | 701.8 | 16.71 | 0.49 |
| total | 52 | 7,772 | 5,456 | 2,032.4 | 905.8 | 17.42 | 0.45 |

Of the 4,896 points that both flows ran, none moved in delay or slew (the largest move was 0.000 ps), because a windowed run keeps the fallback's step up to its earlier stop. The written library has the same grids as before, and signoff's `arcs` items give the same figures. The bench also ran 40 fixed decks of `sg13g2_a221oi_1` in one pool worker (0.176 s of CPU each) and in batch ngspice with a model load each (0.415 s each), a ratio of 2.36 with equal delays.

The whole library of the nine cells (`utsens liberty --cells cells.txt -j 8`, empty cache, the flow of e84e1d8) took 10,042 runs, 1,735 s of CPU and 287 s of wall time. Every arc was kept.

| step | runs, 3 cells | runs, 9 cells |
|---|---|---|
| reference point, every vector and edge | 52 | 92 |
| refinement grid on the slowest vectors | 1,604 | 3,655 |
| refinement probes | 1,092 | 2,431 |
| remaining vectors on the final grid | 2,688 | 3,818 |
| pin capacitance | 20 | 46 |
| total | 5,456 | 10,042 |

The projection made from the three cells (about 10,200 runs and 1,800 s of CPU) held. The CPU a run stayed at about 0.17 s (1,735 s over 10,042 runs, against 967 s over 5,456 for the three cells), and the grids of `sg13g2_mux2_1` and `sg13g2_buf_8` settled in one round (7 by 10). Three corners would make about 5,200 s of CPU, 43 minutes on two workers before rank, effort and timed paths, so CI will characterise a fixed sample of cells at the fast and slow corners and the whole library becomes a release job.

A second `make lib` on a warm cache (`JOBS=6`, in the work tree at 36ae981) counted 10,042 points, took 9,936 from the cache and simulated 106. The 106 were the predicted-window tries whose output had not crossed its last threshold. Such a try failed its measures, so it was not cached and ran again on every build before its fallback, which was cached. The flow at 4d054d1, before the package was regrouped by step, gave the same counts on the same cache and a byte-identical library.

A try whose output had not crossed is now cached as that outcome and read back as one, so a warm build grows the window from the cache exactly as the cold build did. Any other failed run is still never cached (see Runs). `tests/test_cache.py` runs one such point of `sg13g2_inv_1` twice on one cache folder, and the second pass simulates nothing, with the same tries, deck keys and values.

With that change, `make lib` (`JOBS=6`, in the work tree at b99446f with the change) ran twice on the cache of a clean-clone `.ci/run` at b99446f. The first run simulated only the 106 tries that the old flow had not cached. The second counted 10,226 points and took all of them from the cache, in 12 s of wall time and 14 s of CPU. Both libraries were byte-identical to the one that the clean clone wrote.

Effort adds 184 chain runs to `make lib` on the nine cells, 23 pins at eight fanouts. With a first half period of 1 ns, 44 of them (20 of `sg13g2_a221oi_1`, 11 of `sg13g2_nand4_1`, 7 of `sg13g2_xnor2_1`, 5 of `sg13g2_o21ai_1` and 1 of `sg13g2_mux2_1`) had not settled and ran again at 2 ns, so 2 ns is now the first try. In `.ci/run` on a clean clone at 9bfa70d (8 workers, 1 ns) the library took 10,270 points, 2,181 s of CPU and 355 s of wall time, and the whole of `.ci/run` took 13 min 8 s, against 10 min 1 s at ea567c6. To cost effort on its own, the same `utsens liberty` command was run on 2 workers with that run's cache less its 228 chain decks. It took 447 s of CPU and 240 s of wall time, against 43 s and 31 s for the same command with every chain in the cache, so effort cost about 400 s of CPU and 210 s of wall time on two workers before the retries were dropped. Measured the same way at 94b8756, with the 2 ns first try, its 184 runs took 332 s of CPU and 168 s of wall time, about 1.8 s of CPU a run as before. In `.ci/run` on a clean clone at 94b8756 with `JOBS=2`, the library took 10,226 points, 1,841 s of CPU and 964 s of wall time, signoff's fault items 155 s, and the whole of `.ci/run` 22 min 28 s. `make effort` takes every chain from the cache. The patched copy of the `first_vector` fault picks other vectors for `sg13g2_a221oi_1` and runs its chains again, and signoff's two fault items took 207 s in that run.

Earlier figures for the three cells: with `-j 8` at c9415ca they took 967 s of CPU and 144 s of wall time, and in `.ci/run` on a clean clone at 130f71f with `JOBS=2` 783 s of CPU and 410 s of wall time. The flow of a502f42, run again on 8 workers for the bench, took 1,985 s of CPU and 288 s of wall time.

pytest, the first step of `make check`, runs on one pytest-xdist process a core (`make test`, that is `pytest -q -n $JOBS --dist loadfile`). We timed `pytest -q` at ebcb717 against `pytest -q -n 2 --dist loadfile` at c09b286, each in a clone of its commit with its own Python 3.11.7 venv, pinned to two cores (`taskset -c 0,1`), in turn for three pairs after one warm-up run each. Other work shared the machine (load average 5 to 9 on its 8 cores). The median wall time fell from 317 s to 195 s, a ratio of 0.62 (0.59 to 0.64 over the pairs), and every run gave 1,028 passed and 3 expected failures. An earlier set of three pairs under heavier load gave 295 s and 208 s, a ratio of 0.71. The CPU time came to 0.95 and 1.09 of its former figure in the two sets. The ring oscillator deck of `tests/test_effort_ring.py` now runs on one ngspice thread, which alone takes 20 s of CPU against 33 s on the two OpenMP threads that batch ngspice had started. With a second test process on the same two cores, those two threads once made that deck take 234 s in place of 13 s. Two processes keep both cores busy (385 s of CPU in 195 s of wall time), so three were not tried. `make install test` on a clean clone at c09b286 with an empty HOME and Python 3.13.5, on the same two cores, gave the same counts in 177 s of pytest's time. In `.ci/run` at e841f81 (two clones side by side, each pinned to two cores) pytest took 224 s and 234 s with 1,086 tests.

## Corners

A corner is a row of the corner table in `kit.py`: its models section, supply, temperature and the kit Liberty that supplies its header and its comparison tables.

| corner | models | VDD (V) | temperature (C) | kit Liberty |
|---|---|---|---|---|
| tt | `mos_tt` | 1.20 | 25 | `sg13g2_stdcell_typ_1p20V_25C` |
| ff | `mos_ff` | 1.32 | -40 | `sg13g2_stdcell_fast_1p32V_m40C` |
| ss | `mos_ss` | 1.08 | 125 | `sg13g2_stdcell_slow_1p08V_125C` |

Every step takes the corner, and each corner refines its own index from its own kit tables. The deck hash holds the models section, supply and temperature, so corners never share a run. The architecture's second lever of the run budget, starting ff and ss from the typical library's refined index and only probing it, was built and measured on the branch `start-from` (8216b48 to b4eff64) and is not merged, because it saves nothing: refinement from the kit's grid spends no run that a started corner does not also spend, since a probe that misses becomes a grid point and a probe that passes must be run either way, while a started corner keeps every point that tt needed. On the four sample cells, two workers pinned to two cores and an empty cache, the started ff library took 2,857 points against 2,733 from the kit (CPU 540 s against 517 s) and the started ss library 2,663 against 2,461 (623 s against 614 s), with signoff passing all four libraries. `make lib` writes `build/lib/utsens_CORNER.lib` for every corner of `CORNERS`. CI builds the typical sample of `signoff/utsens.limits.toml` at tt and, at ff and ss, the locked sample of `signoff/utsens_corners.limits.toml` (`sg13g2_inv_1`, `sg13g2_nand4_1`, `sg13g2_ebufn_2` and `sg13g2_dlhq_1`), and signs the latter off with `signoff/utsens_corners.toml`. `make release` builds every cell at every corner (see Release). A library does not depend on the worker count: the sample at ff and ss came out byte-identical on 8 and on 2 workers, apart from the command on its first line, and `tests/test_corners.py` builds `sg13g2_inv_1` at ss on one and on three workers.

| corner | cells | points | 8 workers, CPU and wall | 2 workers, CPU and wall | kit median | worst item between points |
|---|---|---|---|---|---|---|
| tt | the nine | 10,226 | 1,544 s, 245 s | 1,774 s, 934 s | 3.10% | 0.61 of the bound, `sg13g2_nor2_1` B to Y rising slew under `!A`, -3.07% |
| ff | the sample | 1,512 | 245 s, 41 s | 210 s, 109 s | 3.66% | 0.57 of the bound, `sg13g2_inv_1` falling slew, -2.87% |
| ss | the sample | 1,357 | 279 s, 46 s | 193 s, 99 s | 2.78% | 0.50 of the bound, `sg13g2_nand4_1` A to Y rising delay under `B&C&D`, -2.48% |

The 2-worker figures are from `JOBS=2 .ci/run` on a clean clone at a8cf64b (Python 3.13), which took 26 min 35 s in all. The 8-worker figures of tt are from `.ci/run` at d9c5216, and those of ff and ss from the same sample built again on 8 workers with an empty cache. The medians and the worst items are from signoff's reports of `.ci/run` at a8cf64b. `make rank-corners` added 296 runs there, the reference runs and sweeps at ff and ss with their calibrations.

The four cells that the architecture's estimates once priced are now built, and each was measured on two workers with an empty cache (`utsens liberty --no-cache -j 2` on the cells alone, effort included):

| cells | corner | points | CPU | wall | estimate (CPU) |
|---|---|---|---|---|---|
| `sg13g2_ebufn_2`, `sg13g2_einvn_2` | tt | 1,389 | 198 s | 108 s | 450 s |
| `sg13g2_dfrbp_1`, `sg13g2_dlhq_1` | tt | 1,816 | 1,086 s | 564 s | 2,060 s (with constraints) |

The three-state figures are from a run made while a 4-worker `make check` shared the machine, and the sequential ones from a run alone. A sequential run costs about 0.6 s of CPU, three to four times a combinational one, and the constraints (`release2:constraints`) are still to come. At ff and ss the corner sample's two new cells cost, in `.ci/run` at 70ebe41 and in `make corner-sample JOBS=2` after 37a2c28, about 180 s of CPU a corner for `sg13g2_ebufn_2` and about 200 s a corner for `sg13g2_dlhq_1`. The whole `.ci/run` on two workers with all thirteen cells is given under Results.

`make lib` at 9b472bc (8 workers, the cache of the sample) wrote the whole library at every corner and kept every arc: ff took 10,459 points, of which 8,865 were simulated, in 1,508 s of CPU and 242 s of wall time, and ss 9,830 points, 8,391 simulated, in 2,009 s and 319 s. A configuration of the nine cells at ff and ss, written for this run in the work tree and not committed, passed signoff's `liberty`, `logic`, `reference` and `arcs` checks on both libraries (1,118 of 1,118 arcs items, kit medians 3.47% at ff and 2.75% at ss). `signoff/utsens_release.toml` now signs off the whole library at the three corners through `make release`.

`utsens rank --corners tt,ff,ss --cells cells.txt --exhaustive` holds the picks to the sweep at every corner and marks the arcs whose slowest or fastest vector moves. In `.ci/run` at a8cf64b every pick agreed with the sweep, and two of the 46 arc edges moved, both on `sg13g2_xnor2_1` with the output falling, where the two vectors lie within 1.5 to 8% of each other:

| arc | pick | tt | ff | ss |
|---|---|---|---|---|
| A to Y, Y falling | slowest | `B` 328.37 ps | `!B` 240.46 ps | `B` 494.35 ps |
| A to Y, Y falling | fastest | `!B` 319.31 ps | `B` 229.14 ps | `!B` 458.67 ps |
| B to Y, Y falling | slowest | `A` 315.71 ps | `!A` 233.91 ps | `A` 481.27 ps |
| B to Y, Y falling | fastest | `!A` 311.09 ps | `A` 218.85 ps | `!A` 445.76 ps |

## Three-state cells

`sg13g2_ebufn_2` and `sg13g2_einvn_2` drive `Z` from `A` while `TE_B` is low and leave it floating while `TE_B` is high. The switch-level evaluator returns Z for an output that conducts to neither rail. `discover` takes an output's `function` from its driven states, with the floating states free to take either value, and its `three_state` from the states in which it floats. An output may float only where the condition that floats it depends on inputs other than those that decide its driven value; any other floating state is a broken cell, and the command stops as it did before three-state outputs (`tests/cases/float_cell.sp`). Both conditions and the enable and disable arcs are compared with the kit. The kit writes `sg13g2_einvn_2`'s arcs as `three_state_enable_rise` and `three_state_disable_rise` with rise tables only, and the kit reader takes those as the enable and disable arcs.

The kit indexes each edge of these cells on its own loads, so the kit reader keeps a grid for each edge, and an arc whose edges start from different kit grids refines each edge on its own. Each index value is the external load plus `Z`'s own capacitance of that edge, because a timing tool adds the capacitance written on `Z` to the net that `Z` drives: OpenSTA 3.1.0 reports the net capacitance of `Z` as its load plus the written `rise_capacitance` for a rising `Z` or `fall_capacitance` for a falling one. So `Z`'s capacitance with the driver off is measured first, and each A to Z and enable run puts on `Z` the index value less that capacitance of the table's edge (`Measurer.external_load`). Where an index value lies below it, as the first rise entry of both cells does at tt (5.50 and 5.56 fF against 5.72 fF) and at ss (4.87 and 4.92 fF against 5.67 fF), the run takes no external load, so the written value there is that of a net heavier than its index, and the run report names each such value. A timing tool never reads the table below `Z`'s capacitance, since the net always holds it, but the table bends there, so that capacitance is added to the edge's load index as a grid point and the bend falls on it. A disable run holds `Z` with a source, so its load is the index value itself.

`make check-three-state` holds the A to Z tables to ngspice through OpenSTA, with `check-paths` on two designs with `TE_B` held low: each cell alone, driving a port with 2 fF after a 50 ps input transition (`tests/cases/three_state_load.v`), and a path of real cells, `sg13g2_inv_1` into `sg13g2_einvn_2` `A`, then `sg13g2_ebufn_2` `A`, `sg13g2_xnor2_1` `B` and `sg13g2_nand2_1` `A`, with two and three `sg13g2_inv_1` fanouts on the two `Z` nets and 50 fF on every port after a 600 ps transition (`tests/cases/three_state_path.v`). Neither design has a reconvergent path, so only class S must hold one (`--classes S`). `make check` runs it at tt and `make release` at every corner. In `.ci/run` at 55bfa27, on CI's typical library, the single cells are within -1.10% to +1.56% and the path within +4.58% to +6.53% (median +4.96% without wires and +5.20% with them); on the typical library of `make release` at 63e613f, which took each index value as the external load, the single cells were 17.0% to 47.6% slow and 37 of the 54 path rows missed 10%, at up to +15.5%. signoff's `arcs` items load `Z` with the index value itself, so on these tables they run a net heavier by `Z`'s capacitance: 27 of its 52 items on the two cells fail at tt in the same run, each with the table faster than its run, and they stand in `signoff/pending` under a row whose reason starts with 'tool:'. `tests/test_three_state.py` stands in for them with a separately written deck (`tests/cases/three_state/a_to_z.sp` and `enable.sp`) at the index less `Z`'s capacitance, at the first slew and the first and middle load of each edge of the A to Z tables and the first point of each enable table of the committed sample, within 5% or 2 ps; the same deck at the index value itself misses the first load of each cell.

| arc | timing_type | sense | measured as |
|---|---|---|---|
| A to Z | `combinational`, `when` `!TE_B` and a default | by function | as a combinational arc, with the driver on |
| TE_B to Z | `three_state_enable` | negative_unate | `Z` starts at the other rail through the DC point (`.ic`), and `TE_B` falls; the output's threshold crossing and its slew |
| TE_B to Z | `three_state_disable` | positive_unate | `Z` held at half the supply by an ideal source, and `TE_B` rises |

In each three-state arc `A` decides the edge: an enable's `cell_rise` is the state that drives 1, and a disable's `cell_rise` the state that drove 0 (0 to Z, the pull-down turning off) and its `cell_fall` the 1 to Z case, as Liberty defines them. So each table has one state, and the arc is written as its default group only.

The disable delay runs from the enable input's threshold to the last time the hold source's current passes 10% of its value just before the edge. A floating output on a capacitive load does not move, so the output voltage cannot time it, and a pull resistor is no measure of it either (design review row N1). The run fails, and is not given a value, when the current never falls to 10% within the window and its three doublings, when the source carried less than 1 uA before the edge, or when the current fell before the input's threshold. The window leaves the load out, because the held output's current does not wait on it: a window sized by a 0.6 pF load made the maximum step 18 ps and moved the 1 to Z delay of `sg13g2_ebufn_2` by up to 1.6 ps from one load to another at one slew. The measure is flat in load, as the kit's own disable tables are, so the disable tables are written on two loads, the kit's smallest and largest of that edge. The disable group's `rise_transition` and `fall_transition` are tables of zeros: a disabled output gives its fanout no edge, so there is no slew to measure, and OpenSTA 3.1.0 warns ("missing rise_transition") on a disable group without them. signoff lists `three_state_disable` as an entry type that it does not simulate.

The capacitance of `Z` is taken with the driver off, in each state in which `Z` floats (`TE_B` high, `A` low and high): a ramp source on `Z`, at the reference slew (the middle of the kit's slew index, a 549 ps ramp at tt), takes it from one rail to the other, and the charge it delivers over the ramp and 1 ns after it, over the swing, is the capacitance. `rise_capacitance` and `fall_capacitance` are each the largest over the states, and `capacitance` is their mean, as for an input pin. `TE_B` has no combinational arc, so its input capacitance is taken in the arc whose run gives it each edge: rising in the disable run (with `Z` held at half the supply) and falling in the enable run, each at the state that is slowest on the arc's rise table. `TE_B` has no chain in the lecture's test, so it carries no g or p, and `check-effort` holds it to carrying neither.

`tests/test_three_state.py` checks these measures against a second simulation, `tests/three_state_reference.py` with its own batch decks in `tests/cases/three_state/` (the same held-output method for the disable; a 10 uA constant current from rail to rail, `C = I*t/V`, for the capacitance):

| figure (tt) | state | utsens | second simulation | difference | bound |
|---|---|---|---|---|---|
| `sg13g2_ebufn_2` disable, 0 to Z, 18.6 ps slew | `A=0` | 39.18 ps | 39.18 ps | +0.00% | 5% or 2 ps |
| `sg13g2_ebufn_2` disable, 1 to Z | `A=1` | 25.51 ps | 25.51 ps | +0.00% | 5% or 2 ps |
| `sg13g2_einvn_2` disable, 0 to Z | `A=1` | 43.46 ps | 43.49 ps | -0.07% | 5% or 2 ps |
| `sg13g2_einvn_2` disable, 1 to Z | `A=0` | 26.42 ps | 26.35 ps | +0.24% | 5% or 2 ps |
| `sg13g2_ebufn_2` `Z` rise, driver off | `A=0` / `A=1` | 4.460 / 5.723 fF | 4.290 / 5.685 fF | +3.95% / +0.67% | written (largest) within 4% |
| `sg13g2_ebufn_2` `Z` fall, driver off | `A=0` / `A=1` | 4.864 / 5.222 fF | 4.825 / 5.012 fF | +0.83% / **+4.19%** | written (largest) within 4% |
| `sg13g2_einvn_2` `Z` rise, driver off | `A=0` / `A=1` | 5.722 / 4.460 fF | 5.705 / 4.298 fF | +0.29% / +3.77% | written (largest) within 4% |
| `sg13g2_einvn_2` `Z` fall, driver off | `A=0` / `A=1` | 5.222 / 4.864 fF | 5.015 / 4.856 fF | **+4.13%** / +0.18% | written (largest) within 4% |

The figures are from a run of the product's measures and of `tests/three_state_reference.py` made while building this section, with the same decks that `tests/test_three_state.py` runs. The written rise capacitance agrees with the constant current within 0.7% on both cells, and the written fall capacitance misses the 4% bound by 0.19 and 0.13 points: that test is a listed miss (an expected failure with its figures), and the item stands in `signoff/pending` as `release2:tristate_fall_capacitance`. The two methods differ where a series node follows `Z` through a pass device that cannot take it the whole way (the pull-up's node below the p-device's threshold, the pull-down's above the n-device's): the fixed window counts that node's slow tail for 1 ns after the ramp, and the constant current stops when `Z` reaches the far rail. The design review found 0.4% to 3.5% at 10 uA with its own decks, which are not in the project. The tests also swap the edges, which must fail each comparison: 1 to Z is 35% to 39% faster than 0 to Z, and the written rise and the constant-current fall differ by 8% or more. A ramp taken with the driver on (`TE_B` low) differs from the written figure by more than 10% in each state and edge. On both cells 1 to Z is faster than 0 to Z, because the pull-up's series device is gated by `TE_B` itself and the pull-down's through an inverter, and the tests hold the product's disable to that order; the kit's own disable tables give 46.1 ps and 27.6 ps on `sg13g2_ebufn_2` at 18.6 ps, which are compared with ours only through signoff's kit median.

## Sequential cells

`sg13g2_dfrbp_1` (a rising-edge flip-flop with an active-low clear `RESET_B` and outputs `Q` and `Q_N`) and `sg13g2_dlhq_1` (a latch open while `GATE` is high) have loops of channel-connected components, so no single input vector decides their outputs. `discover` then walks the cell (`discovery/storage.py`): the switch-level evaluator keeps every node's level from one vector to the next, the walk starts from each vector that sets the outputs from an unknown start, and from every state reached it changes one input at a time. A change that leaves an output unknown, as at power-up before a reset, leads to no state. `sg13g2_dfrbp_1` reaches 47 states and `sg13g2_dlhq_1` 12. From those states only:

- an input is asynchronous where one of its levels sets the outputs whatever the state and the other inputs; it is a `clear` where IQ then is 0 and a `preset` where it is 1, and with both, `clear_preset_var1` and `var2` are IQ and IQN with both acting;
- with no asynchronous input acting, a latch has an input one of whose levels makes the first output a function of the other inputs (`enable`, `data_in`) while its other level holds the outputs through any change of the others;
- otherwise a flip-flop has an input whose every other input's change holds the outputs, one of whose edges loads a function of the others (`clocked_on`, `next_state`), and whose other edge changes nothing;
- IQ is what the first output takes, and every output is `IQ` or `IQN`.

The arcs follow: the clock's edge to every output (`rising_edge` or `falling_edge`), a `when` per state of the other inputs that gives the output an edge; each asynchronous input to every output, `clear` where the output falls and `preset` where it rises; and through an open latch, the combinational arcs of its data under the enabling level (`D` to `Q` when `GATE`). The constraint arcs are derived too (setup and hold of the data and recovery and removal of the asynchronous inputs on the storing edge, and the pulse widths), and `discover` compares all of these with the kit, which they match on both cells. The walk also derives `sg13g2_dlhr_1`, `sg13g2_dllr_1`, `sg13g2_dlhrq_1` and `sg13g2_dfrbpq_1`, which are not in the library; `sg13g2_sdfbbp_1` stops at the limit of 512 states.

A run of an edge, clear or preset arc starts from its state: the deck sets every loop node that the state knows with `.ic` at the DC point, then applies the timed edge, and it measures the output before the edge; an output more than 10% of the supply from the rail it must start from fails the run. A state times one output edge, so each `when` group of these arcs holds that edge's tables only, and the default group takes the slowest state at each point of each edge. The tables then follow the combinational rules: the kit's indices with three loads added, refinement on the slowest state, and windows from the neighbouring point. Every input's capacitance is the charge over swing of its source when it changes from the first state reached with it at the other level and all loop nodes known, over the ramp and 1 ns after it at the reference point, since not every input edge has an arc (`D` of the flip-flop has none). The Liberty writer writes the `ff` or `latch` group, `clock : true` on the clock or enable, and the output functions `IQ` and `IQN`. The sequential cells have no chain in the lecture's test, so they carry no g or p, and `rank` leaves them out, as it orders the side vectors of gates.

## Constraints

Each constraint table is one case that `discover` finds by walking the cell at switch level (`storage.constraint_cases`): a settled state to start from, two input events whose threshold crossings lie an offset apart, the output's level at the end, and whether the output has an edge on the way. The offset is the later event's crossing less the earlier one's, so a longer offset is always the safer one, and it is the value Liberty writes.

| timing_type | events, in order | the output | pushout timed from |
|---|---|---|---|
| `setup_rising` (ff), `setup_falling` (latch) | data to its new level, storing edge | stores the new value | the clock (ff), the data (latch, which passes it while open) |
| `hold_rising`, `hold_falling` | storing edge, data to its new level | keeps the stored value | the clock (ff); the latch's output has no edge, so it must stay at its rail |
| `recovery_rising` | reset released, storing edge | stores the data | the clock |
| `removal_rising` | storing edge, reset released | stays at the reset rail | none |
| `min_pulse_width` | the pin to a level and back | takes the value the pulse stores or forces | the edge that changes the output |

A state qualifies when the two events in the stated order end on a known output and in the other order (or without the pulse) end elsewhere, so the case protects something. A state with every loop node known, and with an output edge, is preferred. A setup, hold, recovery or removal table for which no state qualifies stops `discover` with the table named, while a pulse that leaves the output where it was is no constraint and is left out. A setup, hold, recovery or removal table protects the one state its events name. A pulse may store or force either value, so its width protects every qualifying state of the preferred rank (`storage.protected_states`), each is searched at every point, and the widest is written: four states for the flip-flop's `CLK` low pulse (two store a 1 and two a 0), two for its high pulse, seven for the `RESET_B` low pulse and two for the latch's `GATE` high pulse. The walk gives exactly the kit's tables: both edges of `D` for setup and hold, the release edge of `RESET_B` for recovery and removal, both pulse levels of the flip-flop's `CLK`, the low pulse of `RESET_B`, and the high pulse of the latch's `GATE`. `discover` compares the edges with the kit's `rise_constraint` and `fall_constraint` tables.

Each case starts from the state as the cell holds it in use, reached through its inputs, as a history: the input vectors that bring the cell there. A constraint depends on how long ago its pin last moved, so each setup, hold, recovery and removal case carries two histories where the walk has them (`storage.histories`):

- the pin moved: the walk's path to the first state from which a change of the constrained pin alone gives the case's state, then that change, so that the pin reaches its level one vector before the events;
- the pin still: the path of a walk with the pin held at its level from the DC point on, to the first state alike to the case's.

Two states are alike when they have the same inputs and the same level on every node that both know. A node that nothing has driven since the DC point floats at switch level, such as the latch's `net9` with `D=1 GATE=1` at the DC point, and it matches either level. A moved history also takes a state alike to the case's where no change of the pin gives the state itself. Where neither history exists the walk's own path stands alone, and a pulse width keeps one history, the pin moved or else the walk's path (the flip-flop's `CLK` low pulse, whose state `CLK` rising would change by storing).

| cell | table | pin moved | pin still |
|---|---|---|---|
| `sg13g2_dlhq_1` | setup and hold of `D` falling | `D=0 GATE=1`, `D=1 GATE=1` | `D=1 GATE=1` |
| `sg13g2_dlhq_1` | setup and hold of `D` rising | `D=1 GATE=1`, `D=0 GATE=1` | `D=0 GATE=1` |
| `sg13g2_dfrbp_1` | setup of `D` rising | a clear with `D` high, `D` falling | a clear with `D` low |
| `sg13g2_dfrbp_1` | hold of `D` falling | a clear with `D` low, `D` rising | a clear with `D` high |
| `sg13g2_dfrbp_1` | recovery and removal of `RESET_B` | a clear, `RESET_B` released and low again | a clear |
| `sg13g2_dfrbp_1` | setup of `D` falling | none | a clear, a 1 clocked in |
| `sg13g2_dfrbp_1` | hold of `D` rising | a clear, a 1 clocked in, `D` falling | none |

One run a history and corner (`constraints.history_job`) starts at the DC point of the first vector with no node set, holds each vector 0.5 ns with 10 ps edges, and reads every node of the cell 0.5 ns after the last change. An output more than 10% of the supply from its level in the state fails the build. A loop node is not held to the walk's level, since a node between two devices that are off keeps whatever charge it had. Every step then sets all the nodes to those voltages with `.ic`, so the run continues from the state that the history left, and the events start 10 ps later.

A table of two histories searches both at its first grid point, and the one with the later value leads. The table is searched and refined on the lead alone, as a table of one state, and the other history then runs once at every grid point, one resolution (1%, and no less than 0.1 ps) past the written value. Where it works at all of them the lead's table is written. Where it does not work at one of them, the table is searched again over both histories at every point, as a pulse width is over its states, and the widest is written. Between the grid points `utsens check-constraints` holds the written table to the wider history at the middle of every grid cell (below). Running the other history at those middles in the build as well took 388 of the latch's 861 extra runs at tt, in a run of the latch alone at e6e4df9 in which every table held on its lead.

Setting the loop nodes to the walk's rails, as the delay decks do, is not a state that the cell holds in use. At the end of the history of the latch's hold of `D` rising, `net4` stands at 0.44 V at ff, where the rails put it at 0 V, and the flip-flop's `net12` at 0.79 V at tt, where they put it at 1.2 V (the history runs of `make release` at a681586). Both cells wrote holds that a direct run through the inputs disturbs (design review row Q6). How long the pin has stood still matters too (row Q7). At tt, at slews of 2,196.3 ps on `D` and `GATE`, the latch's setup of `D` falling is -8.54 ps with `D` high since the DC point and -15.10 ps with `D` risen 0.5 ns before the events. For its hold of `D` rising at slews of 49.7 ps and 1,885.2 ps, a direct run gives -34.83, -35.11, -35.67 and -36.51 ps with the last change of `D` 0.5, 1, 2 and 5 ns before the events, and -43.36 ps with `D` unchanged since the DC point (the walk bench's points, on the latch sample committed at 4605f0f). The written value is the later of the two ends, so a pin that moved at a time in between is covered where the value moves monotonically with that time, as the hold's does here, and such a point lies on the safe side. Where a table has one history only, a pin that moved at another time is not searched.

A step runs the case at one offset. The deck sets every node to its voltage at the end of the history, ramps each event at its slew (a pulse's two ramps are added, so a pulse shorter than its ramps never reaches the other rail), loads the output that the case reads with the smallest load of the kit's index (1 fF) and any other output with 1 fF, and reads the output with `find v(Q) at=` the end of a fixed window: the related edge's crossing, its ramp and 1 ns. The maximum step is 4 ps. With a step of a three-hundredth of the run, 20 ps in the longest windows, the search moved by up to 15 ps between neighbouring slews where the latch closes on a slow `GATE` ramp, while 4 ps and 1 ps give the same values there within the search's resolution. The cell works at the step when

- the output is within 10% of the supply from the rail it must end at, and, where the output has an edge, the edge's delay from the timed input's threshold to the output's is at most 10% over its delay at a long offset (the two events a ramp and the window apart);
- or, where the output has no edge, it stays within 10% of its rail from the start to the end of the window.

A step that did not store is an answer, not a failure: its delay measure never crosses, ngspice reports that, the pool caches the outcome like any other, and the search reads the stored level from the measures that did cross. A run without the output's level at the window's end, or one that stored the value without a timed edge, fails the command. In a setup, hold, recovery or removal run the timed input swings from rail to rail inside the window, so a run in which it never crosses its threshold fails the build too. Only a pulse may be too short to cross the pin's threshold, and such a pulse is no pulse by Liberty's measure, so it does not work, whatever the output did (at 2.5 ns slews the flip-flop stores on a `CLK` dip that barely reaches half the supply).

Each point is a bisection on the offset (`constraints.bisect`). Both ends of the bracket run first. While they give the same answer, the bracket doubles away from the end that works, or towards later offsets from the end that fails, and a point that is not bracketed within 16 runs fails. The working end is then halved towards the failing one until the bracket is within 1% of the working end's magnitude, and no less than 0.1 ps, and the working end is written. A point takes at most 16 runs in all, and a cell that works at the earlier end and fails at the later one fails the point. The bracket is centred on the neighbouring points: along each index one step on from the two points before it, and inside the grid on the plane through the three neighbours before it, with a half width of 5 ps, and round a single neighbour or, at the first point, round zero with 30 ps. Neighbouring kit values differ by 120 to 160 ps along the constrained slew, which no fixed narrow bracket covers (design review row N3), while the extrapolated centre mostly lands within a few picoseconds. The half widths were chosen by replaying the bisection on the values of a first run (`sg13g2_dfrbp_1` and `sg13g2_dlhq_1` at tt, and `sg13g2_dlhq_1` at ff and ss, with 20 and 60 ps): the replay needs 824 search runs for the flip-flop with 5 and 30 ps against 902 with 20 and 60 ps, and the latch about 8% fewer at each corner.

Every point then gets one more cached run at signoff's short offset, the value less 30% of its magnitude, where the cell must be disturbed, and the run report lists each point that is not. It also lists each point where the short run still stores the value and is disturbed only by the pushout, since a criterion that asks for the value alone would call those undisturbed (design review row N4). At a42c4df no point of either cell was undisturbed at tt, ff or ss. At tt, 22 points were stored but late there: 12 of the flip-flop's 32 hold points (most of them negative holds at the smaller slews), 3 of its setup points and 1 of its recovery points, all near zero, and 6 of the latch's setup points, 5 of them on its rising setup at the larger `GATE` slews, where it writes 308 ps against the kit's 138 ps at the largest. signoff's own decks, read for the first cell, place that run on the less safe side of the value whatever its sign, as we do, and at slews of 1,263 ps they placed it further short than 30% (105.3 ps short of a 145.1 ps setup). A group any of whose points fails is left out of the library and printed as a miss with its measured case.

Each table starts from the kit's constraint grid, `constrained_pin_transition` by `related_pin_transition` (a pulse width over the pin's own slews only), and is then refined as the delay tables are (see Tables), on the widest value over its states. Probes lie at the middle of every interval along the table's edges and its middle lines, and where bilinear interpolation misses a probe by more than half the bound (2.5% or 1 ps), the interval is split at the probe, until an axis holds 16 points. The kit's points stay. A probe of a table with one state first runs the two ends of half the bound round the interpolated value and is searched on only when the value lies outside, where the probe then becomes a grid point. A new grid point is bracketed round the old grid's interpolation, corrected by the searched point nearest to it on its new line, with a half width of two resolutions and at least 1 ps. The middle of every grid cell is then checked the same way, because there the errors along both axes add up and no line probe lies: where it misses half the bound, both of the cell's intervals are split there and the new cells are checked in turn. A table whose final probe misses the full bound is left out with its group and printed with its error, as a delay arc is.

`utsens check-constraints` holds a written library to the constraint search run directly, with its own runs and brackets: at the middle of every grid cell of every table (of every interval of a pulse width), on the widest of its states, within 5% or 2 ps either way, and on every state that a pulse width protects at each grid point, where the written width may be wider but not short by more than the bound. Each bracket is centred on the written value. A table of two histories searches both at its first point, the later one at every other point, and runs the other there once, one resolution past that value. Where the other does not work there, it is searched too, and the row takes the wider. A history that works one resolution past the lead's value may still lie up to that resolution past it, which the row does not see. It also runs the named points of `tests/cases/constraint_points.toml`, which stay whatever the grid. `make check` runs it on the typical library and the corner sample, whose only sequential cell is the latch, at tt, ff and ss, and `make release` on every library.

The criterion is the architecture's, and it was held against signoff before the grids were filled. The first full run of both cells at tt, with brackets of 20 and 60 ps and otherwise the measures of a42c4df, was written to a library outside the repository and passed `signoff run --only arcs` on a configuration of that library: all 14 constraint items, each working at the written value and disturbed short of it, and 123 of 123 items in all. No point of either cell was left undisturbed at 30% short. At a42c4df itself, `make signoff` in the work tree passed both configurations (`SIGNOFF PASS`), with the 14 constraint items at tt and the 5 of `sg13g2_dlhq_1` at each of ff and ss. The second simulation, `tests/constraint_reference.py` with its batch deck `tests/cases/sequential/setup.sp`, clocks the old value into `sg13g2_dfrbp_1` after a reset instead of setting it with `.ic`, and reads the written setup of the committed sample at a `D` slew of 516 ps and a `CLK` slew of 1,263 ps:

| table | written | `D` 10 ps earlier | `D` 10 ps later |
|---|---|---|---|
| `rise_constraint` | 145.08 ps | stores, 441.65 ps against 416.47 ps at a long offset | `Q` stays at 0 |
| `fall_constraint` | 92.89 ps | stores, 400.08 ps against 379.71 ps | stores 436.50 ps late, over the 10% pushout |

The same deck fails both the sign-swapped values and the other edge's value, since at that point the two edges' setups lie 52 ps apart.

The second simulation of the setup and hold tables at every corner is `tests/history_reference.py` with its batch deck `tests/cases/sequential/walk.sp`. It walks the cell through the input vectors of each point of `tests/cases/constraint_walks.toml`, each held 0.5 ns with 10 ps edges and no node set at the DC point, runs the two events by the criteria above with a 2 ps maximum step, and bisects the offset to 0.1 ps. `tests/test_constraint_walks.py` holds the committed samples to 5% or 2 ps of it, and fails a doubled value and, at three points, the other edge's value. At 908043f, which set the loop nodes to the walk's rails, every point missed. The figures are from the bench run on the libraries of 908043f (the ff point on that commit's search at the point, as that library was not written at ff) and of `make release` at a681586, whose flip-flop and latch tables the committed samples hold.

| point | corner | at 908043f, written and direct | share of the bound | at a681586, written and direct | share of the bound |
|---|---|---|---|---|---|
| `sg13g2_dlhq_1` hold fall, 2,351.8 and 2,196.3 ps | ss | -35.37, -16.81 ps | -9.28 | -16.07, -16.82 ps | +0.38 |
| `sg13g2_dlhq_1` setup fall, 2,196.3 and 2,351.8 ps | ss | 21.31, 5.00 ps | +8.16 | 4.39, 4.95 ps | -0.28 |
| `sg13g2_dlhq_1` hold rise, 80.8 and 1,885.2 ps | ss | -95.16, -71.30 ps | -6.69 | -70.48, -71.31 ps | +0.23 |
| `sg13g2_dlhq_1` hold rise, 49.7 and 1,885.2 ps | tt | -50.99, -34.80 ps | -8.10 | -34.26, -34.83 ps | +0.28 |
| `sg13g2_dlhq_1` hold rise, 34.15 and 1,885.2 ps | ff | -28.16, -18.09 ps | -5.0 | -18.39, -18.11 ps | -0.14 |
| `sg13g2_dfrbp_1` hold rise, 267.5 and 1,885 ps | ss | -41.80, -36.02 ps | -2.89 | -35.94, -36.03 ps | +0.05 |
| `sg13g2_dfrbp_1` hold rise, 18.6 and 18.6 ps | ss | -70.31, -63.47 ps | -2.15 | -63.28, -63.43 ps | +0.05 |
| `sg13g2_dfrbp_1` hold rise, 18.6 and 18.6 ps | tt | -45.23, -42.16 ps | -1.46 | -42.19, -42.09 ps | -0.05 |
| `sg13g2_dlhq_1` hold rise with `D` unchanged since the DC point | tt | -50.99, -43.34 ps | -3.53 | -34.26, -43.36 ps | +4.19 |

| `sg13g2_dlhq_1` hold rise with `D` fallen 1 ns before | tt | | | -34.26, -35.11 ps | +0.42 |
| `sg13g2_dlhq_1` hold rise with `D` fallen 2 ns before | tt | | | -34.26, -35.67 ps | +0.70 |
| `sg13g2_dlhq_1` hold rise with `D` fallen 5 ns before | tt | | | -34.26, -36.51 ps | +1.13 |

The points with `D` unchanged and fallen 5 ns before are listed misses (`release2:latch_hold_history` in `signoff/pending`): the written hold follows the method's history, in which `D` fell 0.5 ns before, and a latch whose `D` stood still longer holds earlier, 9.09 ps earlier when it never changed. The last three points were added after the fix and were not run at 908043f.

| cell, corner | tables | points | runs | CPU | wall |
|---|---|---|---|---|---|
| `sg13g2_dfrbp_1`, tt, neighbours' bracket | 9 | 108 | 964 | 543 s | 320 s |
| `sg13g2_dlhq_1`, tt, neighbours' bracket | 5 | 68 | 613 | 155 s | 100 s |
| `sg13g2_dlhq_1`, tt, fixed bracket of 30 ps round zero | 5 | 68 | 831 | 205 s | 111 s |

Each row is `characterize_constraints` alone on two workers pinned to two cores of its own (`taskset`), at a42c4df with an empty cache, while other runs kept the machine's remaining cores busy (a load average of about 8 on 8 cores), so the CPU figures run high. The two `sg13g2_dlhq_1` rows ran side by side. Against a fixed bracket the neighbours' bracket saves 218 of 831 runs (26%) and 24% of the CPU, but only 10% of the wall time, because a point waits for its neighbours while fixed brackets let every point of a table run at once. The costs inside `.ci/run` are under Results.

## Error report

`utsens report` (`reports/errors.py`) reads signoff's report of the written library and writes `build/report/errors_tt.md`, with `kit_error_tt.png` and `ngspice_error_tt.png` beside it. An arc class is the arc's structure, the sense, the output edge and the quantity (delay or slew). The structure comes from the transistor netlist (`switch.arc_structure`): the most channel-connected components on a path from the arc's input to its output, where a path enters a component at a gate and leaves it at a channel node, and for a one-stage arc the most devices in series from the output to a rail. So `sg13g2_a221oi_1` C1 to Y is `one stage, 3-stack`, `sg13g2_mux2_1` A0 and A1 to X are `two stages` (the select stack, then the output inverter), and S to X is `three stages` (the inverter to `Sb` before them). Until issue 19 the class was the cell's structure, which filed all three mux arcs under three stages (design review row L4). A default arc takes the arc's sense, so the default of a non-unate arc is `non_unate`, and a `when` arc takes its vector's sense. A three-state arc is named `TE_B-Z~three_state_enable` in the probes and the kit's rows, and `TE_B-Z~neg` in signoff's items (signoff names it by its sense), and its class adds the timing type to its stages.

- Against the kit, every row of signoff's `models/reference.tt.csv` gives `(own - kit) / kit`. The report gives the median absolute error of each class, its worst entry and a count in bins of 1, 2, 5, 10 and 25%.
- Against ngspice, each delay and slew item of signoff's `arcs` check gives `table_ps` less `ngspice_ps`, as a share of 5% or 2 ps. Where signoff gives the two ends of a range of side states (a default arc with `when` twins), the error is taken to the nearer end, and a table inside the range counts as no error.
- The refinement probes come from the file that `utsens liberty --probes` writes: the worst remaining probe of each arc, edge and table, on the slowest vector of that edge. They lie on grid lines only (review row B5).

The report names the command, the commit, the kit's Liberty revision, the ngspice version and signoff's version and verdict. A missing or unreadable signoff report, a row that does not parse, or an arc that the derived logic does not hold fails the command.

## Mapping

`synth/map.ys` maps `tests/cases/adder_mux.v`, a 4-bit adder with a multiplexed output, onto the written library with `abc -liberty`. The script fails unless every cell of the mapped netlist is a cell of the written library and the netlist holds at least one inverter, one `nand2`, one `nor2` or `o21ai`, and one `xnor2`. `sg13g2_nand2_1` and `sg13g2_nor2_1` are in the library for this, as ABC cannot map onto the seven cells of the specification alone.

## SDF and SPEF

`utsens check-sdf LIB NETLIST` (`paths/annotation.py`, `make sdf`) writes the parasitics of the mapped design as SPEF and has OpenSTA write SDF from the written library. The wire model is a star: 200 ohms from the driver to each load pin and 1 fF at each load pin (`paths/wires.py`). A fresh OpenSTA reads each SDF back. Every OpenSTA run fails on any warning or error, so each file is read with none.

The paths that the SDF must keep are vectors of the mapped design. A vector is one primary input rising or falling with every other input held, and it counts when at least one output toggles (`paths/vectors.py`, from the cells' logic derived from the kit netlist). `tests/cases/adder_mux.v` has 10 inputs and 10,078 such vectors, so a fixed sample of 256 with seed 1 is timed, with the same share for every input and edge. `sta/paths.tcl` holds the side inputs with `set_case_analysis` and `sta_cond_default_arcs_enabled` at 0, so each stage takes the `when` arc of its side inputs, and reports the path from the input's edge to each toggling output's edge. The input transition (100 ps) and the output load (5 fF) are in `sta/paths.sdc`. Each vector path must keep its delay within 1 ps when the SDF is read back, without and with the SPEF, and every `COND` of the SDF must be an `sdf_cond` of the library.

OpenSTA 3.1.0 writes each default arc as a plain `IOPATH` after its `COND` twins, and reads a plain `IOPATH` back onto every arc of the pin pair, the `when` arcs too. Read back as written, the vector paths of `adder_mux` moved by up to 48 ps (the carry path to `y[2]` from 381.3 to 429.1 ps, in a run of `sta/paths.tcl` with 300 random vectors on the library of the clean clone at b99446f). The check therefore writes those default entries as `CONDELSE` before it reads the file back, and then no vector path moved by more than 0.050 ps without wires and 0.480 ps with them (`make sdf` in `.ci/run` on a clean clone at 578a041). The longest default-arc paths still move by up to 12.8 ps, because OpenSTA writes no edge into an `IOPATH` of a non-unate arc. That figure is reported and has no bound.

## Timed paths

`utsens check-paths LIB NETLIST` (`paths/timed.py`, `make check-paths` in `make check`, `make paths` outside CI) holds OpenSTA's arrival at each toggling output of a vector to a direct ngspice run of the same vector on the mapped design's transistors: the specification's 10% over a whole timed path. A path is one input edge under one vector of the other inputs, to one output that toggles.

- **OpenSTA.** `sta/paths.tcl` holds the side inputs with `set_case_analysis`, sets `sta_cond_default_arcs_enabled` to 0 and, for each vector, calls `utsens_vector_arcs` (`sta/vector_arcs.tcl`). The proc disables, on every instance, the arcs from each pin that the vector holds constant and every timing edge whose `when`, as OpenSTA prints it in the edge's name (`!A1*A2` for Liberty's `!A1&A2`), is false under the values the cell's inputs hold after the edge, and stops on a condition it cannot evaluate. OpenSTA 3.1.0 otherwise merges the slews of those arcs into the output (design review rows T1 and T2). The path is reported from the input's edge to the output's edge.
- **ngspice.** The design is flattened to the kit's subcircuits (`paths/flatten.py`), each instance connected by port name, once without wires and once with the SPEF that `paths/wires.py` writes (200 ohms from the driver to each load pin and 1 fF at each load pin), read back into the deck as the same resistors and capacitors. One batch ngspice run a vector and wiring (`src/utsens/decks/path.sp`, one thread, one run folder a worker) drives the held inputs at their rails and the switching one with the ramp of the SDC's 100 ps between the library's slew thresholds (20% and 80%), loads each output with the SDC's 5 fF, and saves every net and pin node. The run stops 1 ns after the ramp with a maximum step of the stop time over 500. A toggled output that has not settled within 10% of its new rail doubles the window, twice at most, and then fails the path. The delay is the input's last 50% crossing to the output's last 50% crossing in its edge.
- **Class.** The path is walked back from the output in the ngspice waves: at each stage the on-path input is the input whose net toggles and crosses 50% last, and every other input is a side input. A path is class M when a side input of some stage moves by more than 10% of the supply inside that stage's window, from its on-path input leaving 10% of the swing to its output's 50% crossing, and class S otherwise (`paths/classes.py`). The class is decided from the ngspice run alone, before the comparison.
- **Bounds.** Class S is held to the specification's 10% and class M to its wider class bound, 20%, for the measured reason of design review row T2: no NLDM arc models two switching inputs, and on the class-M case below the stage `_58_` (`sg13g2_o21ai_1`, A2 falling inside the window of B1 rising) takes 51.55 ps in the path run against 60.93 ps in OpenSTA's `A1&!A2` arc, and the trial's single-cell ngspice run of that arc at the same point gave 60.9 ps. The command exits 1 when a path misses its class bound, when a class has no path, when OpenSTA gives a toggling output no report or no path, or when an output never settles, and stops with exit 2 on a failed run or a file that does not parse. The error is OpenSTA's arrival less ngspice's delay, over ngspice's delay.

The list is fixed. CI times a draw with seed 1 of one vector for every input and edge of the design (20 of the 10,078 vectors of `tests/cases/adder_mux.v`), and the two named vectors of `tests/cases/paths_adder_mux.toml`, which give the two cases of design review row T2 on the mapping of CI's library, found by timing all 10,078 vectors in OpenSTA with and without the proc and the 256-vector draw in ngspice:

- `xnor2_b_a_held`: `b[2]` rising with `a[2]` at 1, `sel` at 1 and every other input at 0, through `_34_` (`sg13g2_xnor2_1`) B with A held to `y[2]`, the trial's `b[2]` rising to `y[2]`. Without the proc OpenSTA times it at 222.7 ps, with it 202.7 ps, against 201.2 ps in ngspice, so the slew merge alone would put it 10.7% slow.
- `o21ai_a2_switching`: `sel` rising with `a[3]`, `a[1]`, `b[1]` and `c_in` at 1, through `_31_`, `_57_` and `_58_` (`sg13g2_o21ai_1`) B1 to `y[4]`, the trial's `sel` rising to `y[4]`, class M.

`make paths` at fb4bf17 (the 256-vector draw and the two cases, 516 runs, 1,118 s of CPU and 188 s of wall time on 6 workers) found no problem:

| class | wiring | paths | median | worst |
|---|---|---|---|---|
| S | no wires | 381 | +0.62% | +6.50% (`b[0]` rising to `y[3]`) |
| S | wires | 381 | +0.13% | +4.58% (the same path) |
| M | no wires | 8 | +10.62% | +12.09% (`sel` rising to `y[4]`) |
| M | wires | 8 | +8.63% | +9.81% (the same path) |

CI's list gives its own figures in `build/report/paths.md`; those of the run that measured the budget are under Results.

The step count was chosen by measurement (design review row T4): CI's list of 44 runs at 250, 500, 1,000 and 2,000 steps gave path delays within 0.200, 0.064, 0.039 and 0 ps of those at 2,000 steps, and took 83, 116, 208 and 352 s of CPU on four workers, two runs at a time on the eight cores. 500 steps hold every path to a thousandth of a percent of the 10% bound. A second simulation, written apart in `tests/test_paths_timed.py` as a batch deck with its own sources, load and `.meas` that includes the flattened netlist the product wrote, gives the delay of one path of `tests/cases/paths_sta_chain.v` within 1%, and the other input edge misses it.

`check-sdf` runs the same driver without the proc, because the SDF holds one delay an arc, written with every arc's slew merged: with the proc, a vector path of `tests/cases/paths_sta_chain.v` moved by 2.15 ps when the SDF was read back.

A found weakness stays a listed miss: where both inputs of a stage switch to their controlling value (`tests/cases/paths_reconvergent.v`, `s` rising into both A2 and B1 of an `sg13g2_o21ai_1`), every `when` arc into its output is false under the values after the edge, the proc disables them all, and OpenSTA finds no path. None of the 10,078 vectors of `adder_mux` on CI's mapping has such a stage: OpenSTA with the proc timed every toggling output of every one.

Before the gate, the comparison was tried in the work tree at 35204bf (rows T1 and T2): with the held inputs only in case analysis, 17 of 768 paths of the 256-vector draw missed 10%, and with the held pins disabled 3 of 382 of a 128-vector draw, the worst `sel` rising to `y[4]` (+12.1%, now class M) and `b[2]` rising to `y[2]` (+10.7%, now +0.74% with the proc).

## Extracted netlists

The specification's next release compares the library with one characterised on netlists re-extracted from the kit's layout, held to the extracted bound, a kit median of at most 10%.

- **Extraction.** `utsens extract` (`discovery/extracted.py`) runs Magic once in batch mode under the kit's `ihp-sg13g2.magicrc` with `extract/cells.tcl`, which reads `sg13g2_stdcell.gds` once and, for each cell, runs `extract all`, `ext2spice lvs`, `ext2spice cthresh 0` and writes its netlist. Magic writes the same capacitors in another order and with swapped nodes from one run to the next (in ten runs, 3 different files of `sg13g2_inv_1`, 6 of `sg13g2_nand4_1` and 8 of `sg13g2_o21ai_1`), so each netlist is rewritten in a canonical form: the devices as Magic wrote them, then every capacitor with its node pair sorted, the lines sorted and renumbered, zero values kept. `build/extracted/CELL.spice` is a make target on the GDS, Magic's technology files and the script, and two extractions give byte-identical files (`tests/test_extracted.py`). The sample's netlists hold 2, 8 and 6 devices and 6, 35 and 24 capacitors (0.89, 2.41 and 2.14 fF in all; four of the 35 on `sg13g2_nand4_1` are 0).
- **Reading them.** The netlist graph reads `C` elements and Magic's net names (`a_350_122#`). Every deck writes its subcircuit from the graph, devices, diodes and capacitors, each parameter as written, instead of copying the file's text (design review row X1), and connects the cell by port name. The Elmore engine adds each capacitor to both of its nodes. Pins, side inputs, vectors and `when` strings take the kit Liberty's pin order whichever netlist is read (row X3). The nine-cell library at tt, built from an empty cache with the decks written from the graph, came out byte for byte as the one of fb4bf17 below its first line, which names the output path.
- **The library.** `utsens liberty --extracted DIR --start-from LIB` characterises each cell on `DIR/CELL.spice` and starts each arc from the index that `LIB`, the plain library of the same corner, has for it; the refinement then probes every interval of that index and splits only where a probe misses. An arc the plain library left out starts from the kit's index and is named. Without `--start-from` it refines from the kit's index as the plain flow does. `make check` builds the locked sample (`sg13g2_inv_1`, `sg13g2_nand4_1`, `sg13g2_o21ai_1`) at tt into `build/lib/utsens_tt_extracted.lib` and runs `signoff run signoff/utsens_extracted.toml`, which sets `extracted = "build/extracted/{cell}.spice"` so that signoff simulates the very files characterised. `make extracted` extracts and characterises `cells.txt` at every corner of `CORNERS`, a release job.
- **Our checks** (`utsens check-extracted`, `characterize/extracted_checks.py`, `make check-extracted` in `make check`):
  - discover on Magic's netlist equals discover on the kit's for every cell of the sample, compared as mappings (functions, three-state conditions, arcs with their senses and their sets of side vectors, storage);
  - the shift of one entry, `sg13g2_nand4_1` A to Y `cell_fall` at the plain grid point nearest 100 ps and 20 fF, from the plain library to the extracted one, equals the shift between two runs of a second deck, a batch deck of its own that includes Magic's file and the kit's netlist from disk, within 0.5 percentage points;
  - the extracted less the plain rise and fall capacitance of `sg13g2_inv_1` A equals the sum of Magic's capacitors on net A, the one to Y counted twice because Y swings the other way, within 25% of that sum.
- **The fault.** `extracted_no_capacitors` (`tests/faults/extracted_no_capacitors.patch`) makes the netlist graph drop every `C` element. Its build remakes only `sg13g2_nand4_1`, and the shift check must fail on it.
- **The comparison.** `utsens report --extracted-lib` writes `build/report/extracted_CORNER.md`: per arc class, the median and the largest shift of the extracted tables from the plain ones, pairing tables by cell, pins, timing type, `when` and table, and entries by the index values both hold, and the median error of each library against the kit's tables over the same cells.

Run in the work tree at 3e2ad9d and 7431e50 (the extracted sample on two workers from an empty cache, its checks, and `signoff run signoff/utsens_extracted.toml`):

| figure | value |
|---|---|
| the extracted sample at tt | 2,669 points, 227 s of CPU, 126 s of wall time on two workers |
| signoff on `signoff/utsens_extracted.toml` | `SIGNOFF PASS`: lock, liberty 13 of 13, logic 3 of 3, arcs 144 of 144, reference, faults 1 of 1 |
| kit median over the three cells | plain 3.50%, extracted 3.99% (the bound 10%) |
| shift check at 96.6 ps and 23.4 fF | libraries 261.764 and 267.797 ps, +2.30%; second deck 261.760 and 267.791 ps, +2.30%; 0.00 points apart |
| the same with the fault's patch | libraries -1.81% against the second deck's +2.30%, 4.12 points apart: the check fails, as it must |
| capacitance check, `sg13g2_inv_1` A | +0.4331 fF rise and fall against Magic's 0.4331 fF on A |
| the fault's patched build of `sg13g2_nand4_1` | 1,191 points, 134 s of CPU, 74 s of wall time on two workers |

Per arc class in `build/report/extracted_tt.md` of that run, the median shift of the extracted tables from the plain ones lies between +0.21% (4-stack fall delay) and +1.10% (inverter rise delay), and the largest shifts, +7% to +15%, stand at the index's corners (the smallest load, or the largest or smallest slew). The tau of the effort fit rose from 13.6 ps on the kit's `sg13g2_inv_1` to 15.3 ps on Magic's.

`make extracted CELLS=` the nine combinational cells `CORNERS=tt` on six cores at 92543ff, starting from the release's plain library of 3e2ad9d, took 226 s: 10,342 points, 7,673 of them simulated (the sample's three cells came from the cache), 1,039 s of CPU and 223 s of wall time, every cell and arc kept. Starting from the plain index saved no points: the plain nine took 10,226. signoff's `reference` item alone, run on a configuration of those nine cells written for this measurement and not kept, gave a kit median of 4.58% on the extracted library (the plain release library 3.10% over the same cells; the bound 10%). `build/report/extracted_tt.md` of that run gives median shifts from the plain tables of +0.2% to +1.1% for the inverter, the two- and four-high stacks and the negative-unate `when` arcs of `sg13g2_xnor2_1` (its non-unate default arcs +0.5% to +4.4%), +2.7% to +4.0% for `sg13g2_a221oi_1`'s three-high stacks, +2.7% to +9.5% for `sg13g2_buf_8`, and +3.7% to +16.7% for `sg13g2_mux2_1`, whose delays shift most (+16.7% median on its `A0&!A1` select arc); the largest shifts, up to +53%, stand at the smallest load.

## Release

`make release` is the release job, run outside CI before a release is cut and by every change of the cells, a deck, a measure, a search or the writer. It builds every cell of `cells.txt` at every corner of `CORNERS` on every core into `build/release/lib/`, runs `utsens check-effort`, `utsens check-default` and `utsens check-constraints` on each library and `utsens rank --corners` on every cell, and rebuilds the committed flip-flop sample, which CI leaves out. Then `signoff run signoff/utsens_release.toml --release` judges the three libraries against the locked limits, which name every cell at tt, ff and ss. `utsens release-report` writes `doc/release.md` from the run reports of `utsens liberty` and `utsens check-constraints` at each corner and signoff's report whatever the verdict, and the job exits with signoff's status, so `SIGNOFF FAIL` or `SIGNOFF ERROR` fails it. An arc that a library leaves out because its tables miss the bound stands in `signoff/pending` as `release2:liberty_arc:CELL/CORNER/ARC/TIMING_TYPE` with its measured error, and `doc/release.md` lists it among the misses.

`make release` was last run at a681586, which starts every constraint search from the end of its history (design review row Q6), on six cores from a cache that held the combinational and three-state cells at every corner and the latch, all from runs of the same day. It built tt in 1,078 s, ff in 945 s and ss in 930 s of wall time, simulating 7,844, 7,342 and 7,350 of the points, and the whole job took 3,884 s. Its signoff run failed the `rebuilt` items, since the committed flip-flop and latch samples were still those of 908043f. With the job's samples committed (4605f0f) the job ran again from the cache in 189 s on six cores, and `doc/release.md` is from that run. signoff's verdict is `SIGNOFF FAIL`: a release run fails on any open item, and the 105 items that failed are the three-state cells' A to Z and enable items, which load `Z` with the index value itself and stand under the 'tool:' row `utsens_release:arcs:sg13g2_e*` (27 at tt, 19 at ff and 59 at ss). Every other item passed, the 42 constraint items among them. The constraint rows of `utsens check-constraints` held at every corner (worst 0.50, 0.50 and 0.51 of the bound at tt, ff and ss), `make check-three-state` held at every corner, and the only arc left out is again the `three_state_disable` arc of `sg13g2_einvn_2` at ss (design review row Z3, -3.21 ps).

| corner | points | kit median |
|---|---|---|
| tt | 26,611 | 3.08% |
| ff | 25,095 | 3.33% |
| ss | 26,014 | 2.80% |

The run at 63e613f, with the refined constraint tables, built the tt library from an empty cache in 2,643 s of wall time on five workers (26,504 points, 10,525 s of CPU, of which 13,093 points were constraint runs). The run before the constraint tables were refined, at 3e2ad9d on six cores from an empty cache, took 35 min with 14,988, 15,301 and 14,447 points and ended with `SIGNOFF PASS`.

`doc/release.md` gives the worst item of each corner and of each cell from the same run, leaving out the items that signoff lets stand open under a pending row, which it gives under each row with their count and worst. Its constraint section takes each corner's rows, misses and worst share of the bound from the summary line of `utsens check-constraints`, and quotes every row that misses. The report is not written when a corner's file is missing, its summary line is absent, repeated or garbled, or its miss count differs from its MISS rows.

## Results

The latest CI figures are from `.ci/run` on a clean clone at 4605f0f with `JOBS=2`, Python 3.13.5, pinned to two cores, which ended with rc 0 in 51 min 41 s (step times under Run budget). signoff passed the extracted configuration (`SIGNOFF PASS`) and left the typical and corner configurations `SIGNOFF OPEN`: every item that failed is an A to Z or enable item of the three-state cells under a 'tool:' row (27 of 575 arcs items at tt, 37 of 296 at ff and ss; see Three-state cells), every other item passed, the latch's 5 constraint items at tt and 10 at ff and ss among them, and the kit medians are 3.49% at tt, 3.18% at ff and 2.91% at ss. The whole library at the three corners is judged by `make release` (see Release).

The timed paths of CI's list in that run (`build/report/paths.md`), none over its class bound:

| class | wiring | paths | median | worst |
|---|---|---|---|---|
| S | no wires | 31 | +0.38% | +6.34% (`a[0]` rising to `y[3]`) |
| S | wires | 31 | +0.06% | +4.52% (the same path) |
| M | no wires | 2 | +7.88% | +12.09% (`o21ai_a2_switching`, `sel` rising to `y[4]`) |
| M | wires | 2 | +6.21% | +9.81% (the same path) |

The named case `xnor2_b_a_held` came out at +0.74% without wires and +0.10% with them on `y[2]`, class S.

Before the sample, the thirteen cells ran in CI. `.ci/run` on two clean clones at 236ac8b, side by side and each pinned to two cores, ended with rc 0 in 3,569 s and 3,550 s, and the same pair at 4191f38 in 3,880 s and 3,888 s. In the Python 3.13.5 run at 236ac8b pytest took 223 s for 1,094 tests, the library of the thirteen cells 14,988 points, 3,963 s of CPU and 2,148 s of wall time (1,577 of the points constraint runs), the fast and slow sample 313 s and 351 s, and signoff's fault items 177 s. signoff passed both configurations, with 734 of 734 arcs items at tt, 14 of them constraints, and 284 of 284 at ff and ss.

The same pair of runs earlier on the same day at e841f81, with the reset between points and a fault build that took one worker, took 4,233 s to its failure in `make report` (which read signoff's constraint items as unknown), with 2,538 s for the library at tt. The run at 9ca9623 without constraints, alone on the machine, took 54 min 5 s. The worst delay and slew items of the thirteen cells below are from that run; the later runs wrote the same delay tables (the committed samples rebuilt byte for byte).

| figure | value |
|---|---|
| median error against the kit's tables | tt 3.03% (the whole library), ff 3.42% and ss 2.70% (the sample) |
| median difference of the constraints from the kit's, for comparison only | tt 4.92%, ff 3.17% and ss 3.20% (signoff's `kit_median_error_CORNER_constraints_pct`) |
| median error against the kit, by new cell | `sg13g2_ebufn_2` 4.15%, `sg13g2_einvn_2` 6.13%, `sg13g2_dfrbp_1` 2.15%, `sg13g2_dlhq_1` 2.10% |
| arcs items at tt | 734 of 734 pass, with the enable, edge, clear and preset arcs and the 14 constraint items |
| worst delay or slew item on a grid point | +3.41% (0.68 of the bound), `sg13g2_dfrbp_1` RESET_B to Q falling delay, default arc |
| worst delay or slew item between points | +3.17% (0.63 of the bound), `sg13g2_dfrbp_1` RESET_B to Q falling delay, `!CLK&D` |
| worst item between points of each new cell | `sg13g2_ebufn_2` 0.25 of the bound, `sg13g2_einvn_2` 0.41, `sg13g2_dfrbp_1` 0.63, `sg13g2_dlhq_1` 0.48 |
| worst remaining probe, per arc, edge and table | 0.07 to 0.49 of the bound over 132 |
| mapping of `tests/cases/adder_mux.v` | the same 32 cells as below |

The figures of the first release's nine cells are from `.ci/run` on a clean clone at e3fbf46 with `JOBS=2`. There the library took 10,042 runs, 1,680 s of CPU and 885 s of wall time, and the whole of `.ci/run` took 17 minutes. `build/report/errors_tt.md` of that run holds every class.

| figure | value |
|---|---|
| median error against the kit's tables (`kit_median_error_tt_plain_pct`) | 3.10% |
| arcs items (delay and slew on and between grid points, pin capacitance) | 559 of 559 pass |
| worst delay or slew item on a grid point | +0.83% (0.17 of the bound), `sg13g2_a221oi_1` C1 to Y falling slew, default arc |
| worst delay or slew item between points | -3.07% (0.61 of the bound), `sg13g2_nor2_1` B to Y rising slew, `!A` |
| worst remaining probe, per arc, edge and table | 0.07 to 0.49 of the bound, on grid lines (design review row B5) |
| mapping of `tests/cases/adder_mux.v` | 32 cells: 6 `sg13g2_inv_1`, 9 `sg13g2_nand2_1`, 4 `sg13g2_nor2_1`, 3 `sg13g2_o21ai_1`, 2 `sg13g2_a221oi_1`, 8 `sg13g2_xnor2_1` |

The worst item between points of each arc structure, over sense, edge and quantity, from `build/report/errors_tt.md` of `.ci/run` on a clean clone at 058084b (8 workers), the first run that files an arc under its own stages (design review row L4). That run gave the same kit median (3.10%), 559 of 559 arcs items and the same worst items on and between grid points as the run above; the mux's A0 and A1 arcs moved from three stages to two.

| structure | items between points | worst | where |
|---|---|---|---|
| one stage | 4 | -0.48% (0.10 of the bound) | `sg13g2_inv_1` A to Y rising slew |
| one stage, 2-stack | 64 | -3.07% (0.61) | `sg13g2_nor2_1` B to Y rising slew, `!A` |
| one stage, 3-stack | 104 | -2.62% (0.52) | `sg13g2_a221oi_1` C1 to Y falling delay, `A1&!A2&B1&!B2` |
| one stage, 4-stack | 32 | -2.44% (0.49) | `sg13g2_nand4_1` B to Y rising delay |
| two stages | 52 | -2.70% (0.54) | `sg13g2_buf_8` A to X falling delay |
| three stages | 12 | -0.75% (0.15) | `sg13g2_mux2_1` S to X rising delay, `A0&!A1` |
