Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan, the lecture, signoff's help and the installed kit. A second set of cases, found by reading the plan and the specification without simulation, came later (rows S1 and S2). Rows B1 to B3 come from the review of the run budget after the first three cells, and rows B4 and B5 from a review of the window and probe rules that replaced it, which ran cases on cells beyond the first release. Rows L1 to L4 come from the work on the whole first-release library, its mapping and its error report, rows R1 to R4 from the work on ``rank``, rows P1 to P3 from the regrouping of the package by the method's steps and the lock that added the next release's cells, rows I1 to I4 from the repair of the command line, in which each command was tried with missing, empty and wrong inputs, rows E1 to E4 from the work on ``effort``, rows U1 to U4 from a trial of a clean clone as a new user would run it, with an empty HOME and the machine's own ``python3``, rows T1 to T4 from a trial of the timed-path comparison and the SDF written by OpenSTA, rows T5 and T6 from building that comparison, rows N1 to N5 from the review of the next release's plan, each open until the part it concerns is built, rows C1 to C4 from the review of pin capacitance, taken up with the study of its two definitions, row C5 from the same review, taken up with the three-state cells, rows Z1 and Z2 from building those cells, row Z3 from the first release job, row Z4 from a bench of the three-state cells in OpenSTA, rows Q1 and Q2 from building the sequential cells, rows Q3 and Q4 from the closing note of the constraint search, row Q5 from a bench of the constraint tables between grid points, row Q6 from direct runs that bring the cell into each case's state through its inputs, row Q7 from direct runs with the constrained pin still since the DC point, row D1 from the review of CI's fixed sample and the release job, rows D2 to D5 from the review of the timed-path gate's plan in the same round, and rows X1 to X5 from the review of the extracted-netlist plan, which ran Magic and batch ngspice on the kit's cells. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ``first_vector`` fault on ``sg13g2_a221oi_1`` C1 to Y rising. With ``when`` twins present, signoff holds a default arc only between the fastest and slowest state, so a default taken from the first vector passes.
     - high
     - Our own check holds each default table to the slowest of its twins at every point, and ``make rank`` holds the confirmed picks to an exhaustive sweep. The ``[[fault]]`` entries ``first_vector_default`` and ``first_vector_rank`` plant the first-vector pick and must fail each of them through ``command`` and ``says``.
     - ``utsens check-default`` and ``make rank`` in ``make check``; ``tests/test_liberty.py``, ``tests/test_rank_exhaustive.py``; signoff's ``faults`` items (2 of 2 caught in the work tree at cc9973a)
   * - 2
     - A failed run (a measure that never crosses, or a worker started with another kit) left its cell out and CI passed.
     - high
     - Any failed run stops ``utsens liberty`` with its deck hash. Only a completed measurement that misses its bound leaves an arc or cell out. The worker sets ``PDK=ihp-sg13g2`` itself. ``signoff/pending`` is committed and never written by the build.
     - ``tests/test_spice.py`` (error line, unknown subcircuit, ``nokit`` worker), ``tests/test_characterize.py`` (retries exhausted, command exit with a missing kit)
   * - 3
     - ``discover`` on the kit CDL stopped at its first device, whose line has no ``ad as pd ps``.
     - medium
     - The four are optional in the parser. The Elmore engine refuses a device without them, with its file and line.
     - ``make discover`` on the CDL for the nine cells; ``tests/test_netlist.py``; ``tests/test_elmore.py`` (a device of the kit CDL and one of ``tests/cases``)
   * - 4
     - ``sg13g2_inv_1`` at 1.263 and 2.507 ns slew misses bilinear interpolation by 6 to 14% in the first load interval.
     - high
     - Three log-spaced loads are added to the first interval, then probes along the edges and the centre lines split any interval whose probe misses by more than half the bound.
     - ``tests/test_refinement.py``; signoff's ``arcs`` items between points
   * - 5
     - ``OMP_NUM_THREADS=1`` left each ngspice with two threads.
     - high
     - Each worker sends ``set num_threads=1`` before loading a circuit.
     - ``tests/test_spice.py``, one thread a worker
   * - 6
     - The CI budget assumed 0.09 s a run.
     - high
     - The budget is restated from the measured run counts and CPU time of this flow.
     - ``doc/method.md``
   * - 7
     - A maximum step of a fiftieth of the ramp cost 35 to 40 times more for 0.14 ps.
     - medium
     - Maximum step is a thousandth of the stop time with ``reltol=1e-3``.
     - ``tests/test_characterize.py``, halved step at both extreme grid corners of ``sg13g2_inv_1`` and ``sg13g2_a221oi_1``
   * - 8
     - The full kit at three corners is about 20 times the first release, and a worker grew by 0.57 MB a point.
     - medium
     - Each worker frees each point's plots. From the next release CI characterises a fixed sample of cells.
     - ``tests/test_spice.py``, memory over 200 points of one worker
   * - 9
     - The cache key missed the nested model files and the ``.osdi`` binaries.
     - medium
     - The key holds the digests of every file reached through ``.lib`` and ``.include`` and of every ``.osdi`` file that ``.spiceinit`` loads.
     - ``tests/test_cache.py``
   * - 10
     - ``rank sg13g2_nand4_1 --arc B:Y`` has one vector, so contamination delay equalled delay.
     - medium
     - ``rank`` prints the arc's fastest vector as its contamination delay, and beside it the cell's: the fastest of the arc's vectors and of every simultaneous transition that completes the same edge. On ``sg13g2_nand4_1`` B to Y rising that is 134.74 ps with all four inputs falling, against 272.65 ps for B alone, at 329.4 ps and 39 fF.
     - ``tests/test_rank.py`` (simultaneous faster than single, and a separately written batch deck within 5%)
   * - 11
     - A fixed 74 ps input ramp gave the inverter a parasitic delay near 4.8.
     - medium
     - Effort runs in the lecture's test chain. The cell under test is driven by an identical cell at the same fanout, which the kit's smallest slew drives, and the inverter's p is now 0.851.
     - ``make effort`` (the lecture's figures printed beside the fit for every cell); the ring oscillator of row 12
   * - 12
     - tau, g and p were checked only by replaying the same deck.
     - medium
     - A separately written ring oscillator of eleven ``sg13g2_inv_1`` checks the fit at one point. Its stage delay of 26.39 ps lies 4.8% above (p_inv + 1)·tau = 25.17 ps, where 15% is allowed.
     - ``tests/test_effort_ring.py`` (the ring, and the fitted tau and p within 1% of the two-point figures from the chain delays at fanouts 1 and 8)
   * - 13
     - ``sg13g2_buf_8``'s kit tables run to 2.4 pF, but one 300 fF template was planned.
     - low
     - Each cell keeps the indices of its own kit tables.
     - ``tests/test_kit.py`` (``sg13g2_buf_8`` load index); the written cell's load index runs to 2.4 pF and signoff's ``arcs`` items pass on it
   * - 14
     - ``sg13g2_xnor2_1`` was listed as three stages.
     - low
     - Corrected to a NAND feeding one complex stage.
     - ``make discover`` output for the cell
   * - S1
     - Refinement stops once any axis reaches 16 points, and the worst remaining probe miss was only reported, so a table could ship with a known error above 5% or 2 ps where signoff's samples did not fall.
     - high
     - The 16-point limit applies to each axis on its own. A final probe outside 5% or 2 ps leaves the arc out of the library, printed with its error.
     - ``tests/test_refinement.py`` (a step no grid resolves, and one axis full while the other still refines)
   * - S2
     - The simultaneous-switching run for contamination delay on ``sg13g2_xnor2_1`` switches both inputs and lands on the same output value, so there is no output edge.
     - medium
     - The switching set of each vector and edge is every input that alone completes the edge from the before state, taken from the truth table, and it is kept only when switching them all still gives the edge.
     - ``tests/test_rank.py`` (``sg13g2_xnor2_1`` has no set, ``sg13g2_nand4_1`` and ``sg13g2_mux2_1`` S have one)
   * - B1
     - The output's last crossing lay at a median 40% of the stop time (90th percentile 51%) on the first three cells, yet every run took about 1,000 steps, most of them on a settled output.
     - high
     - A point takes its window from the nearest measured point of its family, scaled by the two points' fallback spans with a margin of 1.3, and keeps the fallback's maximum step. The fallback window and its doublings follow when the output has not crossed.
     - ``tests/test_timing.py``; ``tests/test_characterize.py`` (windowed runs against the fallback and with a halved step at the extreme corners); ``bench/budget.py``
   * - B2
     - Refinement took 5,108 of 7,868 runs, most of them probes, three an interval on lines that moved as points were added.
     - high
     - One probe at the linear middle of each interval on fixed lines, the split made at the probe, and later rounds probing only the halves of split intervals.
     - ``tests/test_refinement.py``; signoff's ``arcs`` items between points; ``bench/budget.py``
   * - B3
     - A missing second cell in ``--cells``, or a hyphen in the library name taken from ``-o``, was reported only after the earlier cells were simulated.
     - low
     - Every cell is looked up in the kit's netlist, Liberty and LEF, its logic derived, and the library name checked before the first run. Every problem is printed at once.
     - ``tests/test_cli.py``
   * - B4
     - A predicted window can be longer than the fallback. On ``sg13g2_dlygate4sd3_1`` A rising at 18.6 ps and 1 fF the predicted 354.6 ps try failed (the output finished 360.6 ps after the ramp started), and the shorter 276.5 ps fallback was then run and failed too. Four of 232 points of that cell lost a run this way.
     - low
     - After a predicted try, only fallback windows that stop later are tried.
     - ``tests/test_timing.py``
   * - B5
     - Probes lie on grid lines, but the largest interpolation errors sit at cell centres. On the final table of ``sg13g2_inv_1`` the worst probe is 0.37 of the bound, and a dense set of 8,016 points (every grid line at 0.05 to 0.9 of each interval, and every cell centre) found 0.69 (rise delay at 1885 ps and 17 fF, -13.1 ps or -3.46%). On ``sg13g2_buf_8`` the figures are 0.47 and 0.63. No dense point was outside 5% or 2 ps on ``sg13g2_inv_1``, ``sg13g2_buf_8`` or ``sg13g2_inv_16``. The rule of a502f42 has the same blind spot.
     - medium
     - None yet. The dense set was run once during the review and is not part of the repository. signoff's between-point items cover one cell of each table. The probe section of ``utsens report`` says that its figures are taken on grid lines and can be lower than the error between points.
     - signoff's ``arcs`` items between points (worst 0.61 of the bound over the nine cells, ``sg13g2_nor2_1`` B to Y rising slew, in ``.ci/run`` at e3fbf46)
   * - L1
     - ABC stops inside its own code on a library without a buffer (``ABC failed with status B``), and asserts in ``Nf_ManCutMatch`` on the seven cells of the specification alone, so a short library fails the mapping without a named reason.
     - low
     - ``sg13g2_nand2_1`` and ``sg13g2_nor2_1`` are in the library and ``sg13g2_buf_8`` gives ABC its buffer. A library that lacks a class the script asks for fails on a named ``select`` assertion.
     - ``tests/test_map.py``; ``make map`` on the written library
   * - L2
     - The mapping check trusts each cell's ``function``. A well-formed but wrong function maps and passes.
     - low
     - None in the mapping. signoff's ``logic`` check simulates each written function, and ``utsens discover`` compares the derived function with the kit's.
     - signoff's ``logic`` items; ``make discover``
   * - L3
     - signoff simulates a default arc with ``when`` twins as a range of side states, so its item gives two ngspice figures. Taken against one end, the report's error would depend on which end signoff lists first.
     - low
     - The report takes the error to the nearer end of the range and counts a table inside it as no error. ``utsens check-default`` holds the default to the slowest twin at every point.
     - ``tests/test_report.py``
   * - L4
     - The structure of an arc class was the cell's, so ``sg13g2_mux2_1`` A0 to X, which passes through two stages, was filed under ``three stages`` with S to X.
     - low
     - Fixed. The class is now the arc's structure: ``switch.arc_stages`` counts the most channel-connected components on a path from the arc's input to its output, so A0 and A1 to X are two stages and S to X three. A one-stage arc keeps the deepest stack at its output.
     - ``tests/test_report.py`` (``test_an_arc_counts_the_stages_on_its_own_path``: ``sg13g2_mux2_1`` A0 and A1 two, S three, ``sg13g2_buf_8`` two, ``sg13g2_inv_1`` one; the arc structure of the nine cells; two mux arcs in two classes; an input with no path refused)
   * - R1
     - With at least two candidates for each extreme, every arc of four vectors or fewer is run whole. On the nine cells rank ran 89 of the 92 vectors and edges, and saved runs only on ``sg13g2_a221oi_1`` C1 to Y rising (6 of 9).
     - low
     - None. The rule keeps the exhaustive gate safe on these cells, and the saving grows with wide cells such as ``sg13g2_mux4_1``, which is not in the library yet.
     - ``build/report/rank_tt.md`` of ``make rank``
   * - R2
     - The calibration leaves out gate-drain overlap, and the estimate has no input-slew term, so it is not a delay. ``sg13g2_inv_1`` into 100 fF is 4% slower than its estimate, and on ``sg13g2_nand4_1`` four parallel PMOS make the estimate 4.05 times faster where ngspice is 2.02 times as fast (``tests/test_calibrate.py`` and ``utsens rank sg13g2_nand4_1 --arc B:Y`` at 28eb775).
     - low
     - None. Only the order of the estimates within an arc and edge is used. The orders that disagree with ngspice are listed in the rank report.
     - ``tests/test_calibrate.py`` (second deck), ``build/report/rank_tt.md``
   * - R3
     - signoff plants a fault in a copy of the project, but the copy's ``.venv`` holds an editable install whose ``.pth`` file names the original ``src`` folder, so ``.venv/bin/utsens`` in the copy would run the unpatched code and no fault could ever be caught.
     - medium
     - The fault targets run ``python -m utsens.cli`` with the copy's ``src`` first on ``PYTHONPATH``.
     - signoff's ``faults`` items
   * - R4
     - The clean copy of a fault runs only its command, not its build, so ``first_vector_default`` failed there for want of the library that the build writes.
     - low
     - ``make check`` writes the unpatched library of the fault (``make fault-lib``) before signoff, all from the cache of ``make lib``.
     - signoff's ``faults`` items
   * - P1
     - ``liberty/writer.py`` and ``liberty/check.py`` imported ``kit.py`` for the table names and the header, and ``kit.py`` imports ``liberty/reader.py``. Once the next release's modules import the Liberty package from several steps, any import of ``kit`` from ``liberty`` can close a circle that fails only at import time.
     - low
     - The header reader and the table names moved to ``liberty/header.py``, which raises the reader's ``LibertyError``. ``kit.py`` reports it as a ``KitError``, and ``liberty/`` imports nothing from the rest of the package.
     - ``tests/test_layout.py`` (a scan of every import in the sources and a load in a fresh interpreter, each shown to find a planted import)
   * - P2
     - The lock lists ``sg13g2_ebufn_2``, ``sg13g2_einvn_2``, ``sg13g2_dfrbp_1`` and ``sg13g2_dlhq_1``, and ``make discover`` took its cells from the lock. ``discover`` refuses all four (a three-state output is Z with ``TE_B`` high, and a loop output is X without the sequential evaluator), so ``make check`` would fail on cells that are not built.
     - low
     - ``make discover`` takes the locked cells less those that ``signoff/pending`` lists as absent (``utsens:liberty:CELL/tt/present``). A cell joins discover when its row is removed.
     - ``make discover`` in ``make check``; signoff's ``liberty`` items for the four cells stand open on their ``present`` rows
   * - P3
     - A warm cache did not make a rebuild free. A second ``make lib`` of the nine cells simulated 106 of its 10,042 points, the predicted-window tries whose output had not crossed, because a run whose measures failed was never cached. The regrouping was to simulate no point on a warm cache, and that figure was missed by these 106.
     - low
     - Fixed. A try whose output had not crossed is cached as the outcome of its deck, with its raw lines, and is parsed again on every read, so a warm build grows the window as the cold build did. Any other failed run (an ngspice error line, an unparsed line, a missing or non-finite measure, a dead worker, a version mismatch) still stops the command and is never cached.
     - ``tests/test_cache.py`` (a warm second pass of one ``sg13g2_inv_1`` point, a crossing and a no-crossing try in either order, runs that fail otherwise, garbled cached lines); the warm-cache runs in ``doc/method.md`` (Run budget), at 36ae981 and 4d054d1 before the fix and the second ``make lib`` after it
   * - I1
     - ``utsens liberty`` with ``-o`` or ``--report`` under a path whose folder is a file ran every cell and then failed with a traceback when it wrote the library; ``-j 0`` failed with a traceback from the pool.
     - medium
     - Fixed. The places of the library, the run summary and the probes file, the rank report and the error report's folder are checked before any run, and ``-j`` takes whole numbers from 1.
     - ``tests/test_inputs.py`` (an output under a file, a folder as output, ``-j`` 0, -1, ``two`` and 1)
   * - I2
     - The machine runs the tests as root, for whom a file without read permission is still readable, so a ``chmod 000`` case would pass without reaching the unreadable branch.
     - low
     - The unreadable case plants a ``PermissionError`` on the one path instead. A folder in place of a file and bytes that are not UTF-8 are tested as files.
     - ``tests/test_inputs.py`` (``test_an_unreadable_input_file_is_one_line``, the folder and the not-text kinds)
   * - I3
     - A pending list of zero bytes would read as a list with no open rows, which only a finished specification may have.
     - low
     - A pending list that is empty or blank is refused like any other input. A list with no open rows keeps its heading comment, as ``signoff/pending`` has.
     - ``tests/test_inputs.py`` (the pending list with each bad kind)
   * - I4
     - A cells file that lists ``sg13g2_inv_1`` twice made ``utsens liberty`` characterise the cell twice, on its way to a library with two cells of one name.
     - low
     - Fixed. A cell listed twice is refused with both line numbers, before any run.
     - ``tests/test_inputs.py`` (``test_a_cell_listed_twice_is_refused_with_both_lines``)
   * - E1
     - A driver ramp of the kit's middle slew (329 ps) gave the inverter a p of 2.53 in the test chain, because one driver stage does not absorb so slow an edge.
     - medium
     - The driver takes the kit's smallest slew (18.6 ps). From a twentieth of it to twice it, p stayed between 0.831 and 0.859.
     - the runs named in ``doc/method.md`` (section Effort); ``tests/test_effort_ring.py``
   * - E2
     - The chains of ``sg13g2_o21ai_1`` B1 at fanouts 2 to 8 printed ``singular matrix`` warnings at the operating point, on the open outputs at the end of the chain, and the run failed.
     - high
     - Each chain node is given its level with the input low through ``.nodeset``. On the failing deck of B1 at fanout 8 the delays equal, to seven digits, those of the same deck with a 1 TOhm shunt on every node (``.options rshunt=1e12``), and the inverter's tau and p printed the same before and after the change (13.601 ps and 0.851).
     - ``tests/test_effort.py`` (the nodeset levels of both senses); ``make lib`` runs every chain of the nine cells
   * - E3
     - With a half period of 1 ns, 44 of the 228 chain runs of the nine cells (20 of them on ``sg13g2_a221oi_1``) had not settled before the second edge.
     - low
     - The first half period is 2 ns, and no chain of the nine cells runs again. A chain whose nodes stand more than 5% of the supply off their rail at the second edge or at the end runs again with the half period doubled, at most three times, and then stops the command.
     - ``tests/test_effort_ring.py`` (a half period too short at every try fails); ``tests/test_effort.py`` (the settling rule just inside and past 5%)
   * - E4
     - A half period shorter than the input ramp gave ``non-increasing PWL time points``.
     - low
     - The chain job refuses such a half period before it runs.
     - ``tests/test_effort.py``
   * - U1
     - ``.ci/run`` on a clean clone with an empty HOME and ``PATH=/usr/local/bin:/usr/bin:/bin``, where ``python3`` is 3.13, failed in pytest. The unknown-corner test held argparse's wording ``(choose from 'tt')``, and Python 3.13 writes ``(choose from tt)``.
     - high
     - Fixed. The test holds the project's contract: exit 2, one line, no file written, and the line names ``--corner``, ``zz`` and every corner of the table. The other tests that held the wording of argparse, Yosys or ngspice were rewritten the same way. ``pyproject.toml`` and the README name Python 3.11 and 3.13.
     - ``tests/test_inputs.py``, ``tests/test_map.py``, ``tests/test_spice.py``, ``tests/test_report.py``, ``tests/test_cache.py``; ``.ci/run`` on a clean clone under each interpreter
   * - U2
     - ``utsens effort sg13g2_mux2_1`` run from ``/tmp`` stopped with ``tests/fixtures/lecture_effort.tsv: no such lecture table``, because the default table was a path relative to the project folder.
     - medium
     - Fixed. The table is package data, written with the test fixture by the same command, and ``read_lecture`` reads it when no ``--lecture`` is given. ``--lecture`` still overrides it.
     - ``tests/test_lecture.py`` (the packaged table equals the fixture byte for byte; ``utsens effort`` from a temporary folder prints the lecture columns)
   * - U3
     - ``make lib`` in CI printed nothing for the five minutes of the build. The per-cell lines came out at the end, because stdout was a pipe and Python buffered it.
     - low
     - Fixed. The command line turns on line buffering of stdout, so each cell's lines reach a pipe as the cell finishes.
     - ``tests/test_cli.py`` (``test_a_cell_line_reaches_a_pipe_before_the_build_ends``, which fails with the buffering left as Python sets it)
   * - U4
     - ``src/utsens/cli.py`` had grown to 843 lines. Beside parsing it held the library build, the effort fit and check, and the bodies of ``rank`` and ``report``, which the corners, three-state and sequential cells and extracted netlists would each grow further.
     - low
     - Fixed. Each command's work is one function of its step (``characterize/library.py``, ``characterize/effort_report.py``, ``rank/cells.py``, ``reports/error_report.py``, ``discovery/logic.py``), and ``cli.py`` parses, checks input files, calls and prints. The nine-cell library, the sample and the rank and error reports came out the same from one cache.
     - ``tests/test_layout.py`` (``cli.py`` names no module of ``spice/`` and starts no pool, with planted files); the byte comparison in ``doc/method.md`` (Run budget)
   * - T1
     - Timed paths of ``adder_mux`` in OpenSTA 3.1.0 against ngspice, 128 vectors: 9 of 382 paths over 10%. OpenSTA merges into a cell output's slew the arcs from inputs that case analysis holds constant. ``_56_`` (``sg13g2_o21ai_1``, ``sel`` on B1, ``a[3]`` and ``b[3]`` held) took 80.6 ps from its held A1 arc, where its B1 arc gives 43.9 ps and ngspice 44.6 ps, and ``sel`` falling to ``y[4]`` came out 10.5% slow.
     - high
     - Fixed. For each vector ``utsens_vector_arcs`` (``sta/vector_arcs.tcl``, called by ``sta/paths.tcl``) disables on every instance the arcs from each pin that the vector holds constant, and every edge whose ``when`` is false (row T2). Pin-level ``set_disable_timing`` alone, tried at 35204bf, left the false-``when`` edges of the switching pin merged. The later OpenSTA change that stops the merge is not in this machine's OpenSTA.
     - ``tests/test_vector_arcs.py`` (every arc from a held pin tripled in a library copy leaves the slew unchanged with the proc); ``make check-paths`` in ``make check``; ``make paths`` at fb4bf17, no path over its class bound (``doc/method.md``, Timed paths)
   * - T2
     - After row T1, 3 of 382 paths stay over 10%. ``sel`` rising to ``y[4]`` (+12.1%): ``_58_`` (``sg13g2_o21ai_1``) has its A2 switching with the path through ``_56_``, so OpenSTA takes the ``A1&!A2`` arc (60.9 ps, as a single-cell ngspice run gives) while the transistors still see A2 falling (53.2 ps in the path run). ``b[2]`` rising to ``y[2]`` (+10.7%, +10.1% with wires): the rising slew of ``_34_`` (``sg13g2_xnor2_1``) is merged with the arc of B falling under ``!A`` (111.0 ps) where B rising under ``A`` gives 53.4 ps and ngspice 50.7 ps, and the next stage comes out 20% slow.
     - high
     - Fixed in two parts. The slew merge: the proc also disables every timing edge whose ``when``, as OpenSTA prints it in the edge's name (``!A1*A2``), is false under the values after the edge, with ``sta_cond_default_arcs_enabled`` at 0, and stops on a condition it cannot evaluate. On CI's mapping the named case ``xnor2_b_a_held`` (``b[2]`` rising to ``y[2]``) is +0.74% with the proc and would be +10.7% without it (222.7 ps against 201.2 ps). Simultaneous switching: paths are classed from the ngspice run alone, class M when a side input moves by more than 10% of the supply inside its stage's window, and class M takes the specification's wider class bound of 20% with this row's measured reason; ``o21ai_a2_switching`` (``sel`` rising to ``y[4]``) is class M at +12.09%, its ``_58_`` 51.55 ps in the path run against 60.93 ps in OpenSTA.
     - ``tests/test_vector_arcs.py`` (the ``!A`` and ``A1&A2`` tables tripled, an XOR condition and a missing or garbled value stop it); ``tests/test_paths_classes.py``; the two named cases of ``tests/cases/paths_adder_mux.toml`` in CI's list, whose class and error ``make check-paths`` prints
   * - T3
     - OpenSTA 3.1.0 writes each default arc as a plain ``IOPATH`` after its ``COND`` twins and reads a plain ``IOPATH`` back onto every arc of the pin pair. Read back as written, the SDF moved vector paths of ``adder_mux`` by up to 48 ps.
     - high
     - Fixed. ``utsens check-sdf`` writes those entries as ``CONDELSE`` before the SDF is read back, and the vector paths then move by at most 0.05 ps (0.48 ps with the SPEF).
     - ``tests/test_paths_sta.py``, ``tests/test_paths_annotation.py``; ``make sdf`` in ``make check``
   * - T4
     - A path run of ``adder_mux`` (about 270 devices, 1,000 steps) costs about 5.3 s of CPU, so 256 vectors with and without wires (512 runs) would add about 24 minutes to CI on two cores.
     - medium
     - Fixed. CI times its own draw of one vector for every input and edge (20, seed 1) and the two named cases, 44 runs, and ``make paths`` the 256-vector draw outside CI. The step count was measured: at 500 steps every delay of CI's list lies within 0.064 ps of the run at 2,000 steps, at 56% of the CPU of 1,000 steps. Each run is one batch ngspice on one thread.
     - the step-count measurement and the CPU of the path step in ``doc/method.md`` (Timed paths, Results)
   * - T5
     - With ``utsens_vector_arcs`` in ``sta/paths.tcl``, the SDF read-back of ``check-sdf`` moved a vector path of ``tests/cases/paths_sta_chain.v`` by 2.15 ps: the SDF holds one delay an arc, written with every arc's slew merged, while the vector's own run no longer merges them.
     - medium
     - Fixed. ``check-sdf`` runs the driver with ``vector_arcs`` 0, so the read-back compares like with like, and ``check-paths`` with 1.
     - ``tests/test_paths_annotation.py`` (the sample chain reads its SDF back within 1 ps); ``make sdf`` in ``make check``
   * - T6
     - Found while building the gate: where both inputs of a stage switch to their controlling value (``tests/cases/paths_reconvergent.v``, ``s`` rising into both A2 and B1 of an ``sg13g2_o21ai_1``), every ``when`` arc into its output is false under the values after the edge, the proc disables them all, and OpenSTA finds no path, which fails the check.
     - low
     - None. A listed miss. None of the 10,078 vectors of ``adder_mux`` on CI's mapping has such a stage: OpenSTA with the proc timed every toggling output of every one. A rule for such a stage (the values before the edge for a side input that switches, say) is a change of the architecture's rule, not made here.
     - ``tests/test_paths_timed.py`` (the strict expected failure on the reconvergent design, and a passing test of its other paths)
   * - N1
     - ``sg13g2_ebufn_2`` disable at 18.6 ps slew: the held-output delay is 39.2 ps (0 to Z) and 25.5 ps (1 to Z). With a 10 kOhm pull and 1 fF, Z moves 12 mV at 26.3 ps and 5.6 ps, so a check of "no earlier than the delay" fails correct tables and at 600 fF passes the swapped pair.
     - high
     - Fixed. The disable is timed by the held output's current, never by a pull. The second simulation (``tests/three_state_reference.py`` and its batch decks) agrees at 18.6 ps on each edge of both cells within 0.24%, the swapped edges fail the same comparison, and the product's 1 to Z is faster than its 0 to Z on both cells (``doc/method.md``, Three-state cells).
     - ``tests/test_three_state.py``: the disable against the second simulation, the swapped edges, the edge order, and a synthetic current just inside and just past 10%, one that never falls and one that draws nothing
   * - N2
     - ``sg13g2_dfrbp_1`` setup at 2.5074 ns slews: at 250 ps and 100 ps offset Q stays low and the CLK to Q measure fails, which fails ``make lib`` by the measurement rule. Removal has no output edge when it passes.
     - high
     - Fixed. A step reads Q with ``find v(q) at=`` the end of its window. A step whose delay measure never crosses is an answer that the pool caches, and the search reads the stored level from the measures that did cross. CLK to Q is timed only where the value was stored and passes at most 10% over its delay at a long offset. Removal, and the latch's hold, which have no output edge, pass while Q stays within 10% of its rail through the window.
     - ``tests/test_constraints.py``: a step of ``sg13g2_dlhq_1`` that does not store, simulated once and read back from the cache as the same answer; the held output within and just past 10% on either side; the pushout just inside and just past 10%
   * - N3
     - A bracket of about 45 ps around a neighbour's value misses every point along the constrained slew of ``sg13g2_dfrbp_1``, where the kit's values change by 120 to 160 ps, and the search settles on an end 75 to 115 ps off.
     - high
     - Fixed. Both ends run first and the bracket doubles until they differ, or the point fails after 16 runs. The bracket is centred on the neighbouring points, extrapolated one index step along each axis or on the plane through three neighbours.
     - ``tests/test_bisection.py``: answers above and below the first bracket, a point never bracketed in 16 runs, a cell that works early and fails late, the extrapolated centres
   * - N4
     - Kit setup and hold values of 1.6 ps, -2.7 ps and -169 ps on ``sg13g2_dfrbp_1``: 30% short moves a value at 1 ps resolution by under 1 ps, or to the safer side of a negative value, so a correct value need not be disturbed there.
     - medium
     - Fixed. The resolution is 1% of the value and at least 0.1 ps. Every point gets one cached run at the value less 30% of its magnitude, the side that signoff's decks take whatever the sign, and the run report lists each point not disturbed there, and each point that still stores the value there with its edge over 10% late. No point of either cell was left undisturbed at tt, ff or ss, so no item stands in ``signoff/pending`` for it. 22 points at tt are disturbed only by the pushout (``doc/method.md``, Constraints).
     - ``tests/test_bisection.py``: the resolution just inside and just past its limit, and the floor near zero; ``tests/test_constraints.py``: the short offset of a positive and a negative value; the ``Constraints`` lines of ``build/report/liberty_tt.txt`` in ``make check``
   * - N5
     - ``sg13g2_ebufn_2`` Z with the driver off: charge over swing gives 4.48 fF (A low) and 5.72 and 5.25 fF (A high), while AC capacitance at 0, 0.6 and 1.2 V gives 2.39 to 7.26 fF, so an AC check within 10% fails a correct figure.
     - medium
     - Fixed. The second measurement is a constant current of 10 uA charging or discharging Z rail to rail, and each edge is written as the largest over the states of A (row C5). The product measures 4.46 and 5.72 fF rising and 4.86 and 5.22 fF falling on ``sg13g2_ebufn_2``.
     - ``tests/test_three_state.py``: each edge against the constant current, and the figure taken with the driver on, which differs by more than 10%
   * - C1
     - From the pin-capacitance review: with ``rise_capacitance_range`` written, OpenSTA 3.1.0 times a max path with the range's greatest value and a min path with its least, so the figure the study chooses would never be used.
     - high
     - No range is written. The study times the paths with ranges over its vectors and slews as a measurement: with the charge to the threshold the min paths' worst class-S path goes to -11.38%, past its bound.
     - ``doc/capacitance_study.md`` (make capacitance-study at bbda3a9), max and min with and without ranges; ``tests/test_capacitance_study.py`` (OpenSTA reads a copy with ranges)
   * - C2
     - The delay-matched capacitor equals the charge to the pin's threshold within 1.2% on every pin tried, at about 20 times the cost, and no mapped design so far loaded ``sg13g2_xnor2_1`` or ``sg13g2_buf_8``, where the definitions differ most.
     - high
     - The delay-matched run is not a candidate. A case design, ``tests/cases/paths_pin_loads.v``, loads ``xnor2_1`` and ``buf_8`` inputs, and worst errors within the paths' resolution tie and keep today's definition. The charge to the threshold is held to a separately written batch deck on each edge of ``sg13g2_inv_1`` A. The one-pin delay-matched check stands only with the threshold definition, which was not chosen.
     - the study's path runs; ``tests/test_capacitance_study.py`` (the second deck within 1% on each edge, the edges more than 2% apart)
   * - C3
     - The charge during the input ramp moves by a third with the receiving cell's load; on ``xnor2_1`` B falling the definitions' order is reversed; Magic's capacitors change the charge to the threshold by 16 to 20% less than their sum.
     - medium
     - The ramp candidate is dropped. The study measured the reversal (``xnor2_1`` B falling, threshold over end up to 1.16). The extracted check keeps the charge to the end of the run, which is also what is written.
     - ``doc/capacitance_study.md`` (each pin); ``characterize/extracted_checks.py`` (the capacitance check)
   * - C4
     - Whether the charge to the threshold lies within signoff's factor of 1.35 turns on 1 to 2%, and a one-pin check at ``inv_1`` A cannot catch a swapped edge.
     - medium
     - Not needed: the study kept the charge to the end (worst path 0.66 of its class bound against 0.90), so nothing is declared in ``[models] differs`` and signoff's own comparison holds the written figure. The band check and the delay-matched check at ``xnor2_1`` B were to stand in only for the threshold definition and are not built.
     - ``doc/capacitance_study.md`` (the choice)
   * - C5
     - From the pin-capacitance review: a single largest Z figure checked within 10% passes a swapped edge (rise and fall 9.6% apart at the largest state), a charging current tests only the rise, the charge grows 5% with the run's length, and at 100 uA a correct figure reads 10.5% low.
     - medium
     - Fixed in part. Z rise and fall are written separately, each the largest over A, over a fixed window (the ramp and 1 ns after it), and each edge is compared with a 10 uA constant current that charges for the rise and discharges for the fall. The rise agrees within 0.7% on both cells. The fall is 4.19% (``sg13g2_ebufn_2``) and 4.13% (``sg13g2_einvn_2``) above the constant current, past the 4% bound: a listed miss, and ``release2:tristate_fall_capacitance`` in ``signoff/pending``. The review's own decks, which found 0.4% to 3.5%, are not in the project.
     - ``tests/test_three_state.py``: each edge, with the fall an expected failure that names its figures, and the swapped edges, which must fail
   * - Q1
     - Found while building the sequential cells: switch-level evaluation of two inputs that change together is a race, so a step from ``CLK=0 D=1`` to ``CLK=1 D=0`` on ``sg13g2_dfrbp_1`` stored 1 where a clock edge after D's change stores 0.
     - medium
     - Fixed by the method. The walk changes one input at a time, and the states, the storage group and the arcs come from single changes only.
     - ``tests/test_storage.py`` (a flip-flop changes only at the rising clock edge)
   * - Q2
     - Found while building the sequential cells: from an unknown start no vector sets every loop node of ``sg13g2_dfrbp_1`` (with ``CLK`` high and ``RESET_B`` low the master keeps an unknown level), so a walk that required every loop node known found no state.
     - medium
     - Fixed. A state needs known outputs only. A change that leaves an output unknown leads to no state, a deck sets only the loop nodes that its state knows, and a run checks the output before the timed edge, so a state the deck did not set fails the run.
     - ``tests/test_storage.py``; the start check of every sequential run in ``make lib``
   * - Q3
     - From the closing note of the constraint search: ``judge`` took a run whose timed input never crossed its threshold as a step that does not work, for every case. In a setup, hold, recovery or removal run the timed input swings rail to rail inside the window, so such a run is a failed measure that the search would have bisected past.
     - medium
     - Fixed. Only a pulse may be too short to cross its threshold, and such a step does not work. Any other case whose timed input never crosses raises ``RunError`` with its deck hash and fails the build.
     - ``tests/test_constraints.py``: the flip-flop's setup, hold and recovery and the latch's setup with no crossing, each failing before the fix; a pulse that never crosses still does not work
   * - Q4
     - From the same note: ``storage._case`` returned no case when no reachable state qualified, and ``constraint_cases`` dropped it, so a setup, hold, recovery or removal table could leave the library without a word.
     - medium
     - Fixed. Those four tables raise ``StorageError`` naming the pin, the related pin, the timing type and the edge, which stops ``discover``. A pulse width with no qualifying state leaves the output where it was and is no constraint, so it is still left out. Every kit cell with a loop that derives (``dfrbp``, ``dfrbpq``, ``dlhq``, ``dlhr``, ``dlhrq``, ``dllr``, ``dllrq``) still gives every table.
     - ``tests/test_storage.py``: a setup and a recovery table with no qualifying state, each failing before the fix; the flip-flop's pulse widths unchanged
   * - Q5
     - Constraint tables stood on the kit's 4-point grids, pulse widths on one stored value: between points they missed direct searches by up to 6.6 bounds.
     - high
     - Refined like delay tables; pulse widths widest over protected states.
     - ``utsens check-constraints``
   * - Q6
     - Constraint searches started from ``.ic`` rails that the latch never holds and stack levels the flip-flop reaches long after use: holds up to 9.3 bounds early and setups 8.2 late against direct runs.
     - high
     - Each case starts from its history's end voltages.
     - ``tests/test_constraint_walks.py``
   * - Q7
     - A constraint depends on how long ago its pin moved. Searched with the pin moved one vector before, the latch's setup and the flip-flop's recovery were up to 5.0 bounds optimistic against the pin still since the DC point.
     - high
     - Both histories are searched and the later is written.
     - ``tests/test_constraint_walks.py``
   * - Z1
     - Found while building the three-state cells: the disable's window was sized by its load like a combinational run's, so at 0.6 pF its maximum step was 18 ps, and the 1 to Z delay moved by up to 1.6 ps from one load to another at one slew, which the refinement took for a bend in load.
     - medium
     - Fixed. The held output's current does not wait on its load, so the disable window leaves the load out, and the disable tables came out flat in load as the method expects.
     - ``tests/test_three_state.py`` (the disable window does not grow with the load)
   * - Z2
     - Found while building the three-state cells: OpenSTA 3.1.0 warns on a ``three_state_disable`` group with no ``rise_transition`` or ``fall_transition``.
     - low
     - Fixed. The disable group carries transition tables of zeros, because a disabled output gives its fanout no edge (``doc/method.md``, Three-state cells), and signoff's liberty check reads the library with no warning.
     - signoff ``liberty`` in ``make check``
   * - Z3
     - Found by the first ``make release``, the first build of ``sg13g2_einvn_2`` at ss: the fall delay of its ``three_state_disable`` arc misses bilinear interpolation by -3.21 ps (-5.7%, 1.14 of the bound) at 67.2 ps and 8.41 fF, and ten rounds of refinement, which took the fall grid to 16 slews by 2 loads, did not bring it within the bound.
     - medium
     - None yet. The cause was read off the cached runs and two batch reruns: along the slew axis at 8.41 fF the delay rises smoothly to 56.11 ps for an input ramp ending at 121.996 ps and drops to 49.81 ps for one ending at 122.250 ps. Rerun with every crossing measured, the first deck's held-output current crosses its 10% share at 115.94 ps and again at 122.108 and 122.112 ps, a wiggle just after the ramp ends, and ``cross=LAST`` takes the last. The second crosses once. So the measured disable delay jumps wherever such a wiggle touches the share, and no grid interpolates a jump. A crossing that ignores the wiggle changes the disable decks of both three-state cells at every corner and is left to a change of its own. The arc is left out of the ss library and stands in ``signoff/pending`` as ``release2:liberty_arc:sg13g2_einvn_2/ss/TE_B-Z/three_state_disable`` with its error.
     - ``make release`` (the run report ``build/release/report/liberty_ss.txt`` and ``doc/release.md``)
   * - Z4
     - A to Z and enable runs took each index value as Z's external load; OpenSTA adds Z's capacitance again, timing 2 fF loads up to 48% slow at tt.
     - high
     - Runs take the index less Z's written capacitance, with it as a grid point.
     - ``make check-three-state``, ``tests/test_three_state.py``
   * - D1
     - From the review of CI's fixed sample: the plan dropped ``sg13g2_mux2_1`` and ``sg13g2_einvn_2`` from CI, but ``make sample`` still built ``sg13g2_einvn_2`` for the three-state sample and ``make effort`` and ``make rank`` read ``cells.txt``, while the timed-path gate and the extracted sample add 500 to 700 s, so CI came to 61 to 63 minutes on two cores. The corner sample was given two different lists.
     - high
     - Fixed. The typical sample is the locked ``signoff/utsens.limits.toml``, eleven cells without ``sg13g2_mux2_1`` and ``sg13g2_dfrbp_1``, the two whose cost is largest outside the method's central cases. ``make check`` writes it to ``build/typical_cells.txt`` and every step reads it: ``discover``, the library, ``make effort``, ``make rank`` and ``make rank-corners``. The committed samples that CI rebuilds hold sample cells only. The latch has a sample of its own, and the flip-flop's sample is rebuilt by ``make release``. The corner sample keeps its one locked list. ``make check`` prints each step's wall time.
     - the step times of ``.ci/run`` alone on two pinned cores in ``doc/method.md`` (Run budget); ``make release`` and ``doc/release.md`` for the cells left out of CI
   * - X1
     - From the review of the extracted-netlist plan: the fault ``extracted_no_capacitors.patch`` drops ``C`` elements from the netlist graph, but each deck copied the subcircuit's text from the file, so the patched flow still simulated all 35 capacitors of ``sg13g2_nand4_1`` and the shift check passed it. Magic's netlist without its capacitors is 2.1% faster than the kit's on A to Y fall.
     - high
     - Fixed. Every deck writes its subcircuit from the netlist graph (``netlist.subckt_text``), and the shift check's second deck is a separate batch deck that includes the extracted file from disk. With the patch the libraries shift -1.81% against the second deck's +2.30%.
     - signoff's ``faults`` item of ``signoff/utsens_extracted.toml``; ``tests/test_extracted_checks.py``; ``tests/test_netlist.py`` (the deck text holds every capacitor of the graph)
   * - X2
     - The extracted library was left out of the CI budget. All nine cells at tt cost about 1,680 s of CPU, 15 minutes on two cores.
     - high
     - Fixed. CI builds the locked sample (``sg13g2_inv_1``, ``sg13g2_nand4_1``, ``sg13g2_o21ai_1`` at tt), each arc starting from the plain library's index, and the fault's build remakes one cell. The whole extracted library is the release job ``make extracted``.
     - the cost of the sample and of ``.ci/run`` in ``doc/method.md`` (Extracted netlists, Run budget)
   * - X3
     - Magic's port order (``VDD Y B C VSS A D`` on ``sg13g2_nand4_1``) changes vector and ``when`` order, and pairing tables by position compares different side states.
     - medium
     - Fixed. Pins follow the kit Liberty's pin order whichever netlist is read (``netlist.in_pin_order``), and the report pairs tables by cell, pins, timing type, ``when`` and table, and entries by their index values.
     - ``tests/test_extracted_checks.py`` (discover on both netlists as mappings); ``tests/test_extracted_report.py`` (``when`` groups in swapped order pair with their own); ``tests/test_netlist.py``
   * - X4
     - Magic writes the same capacitors in another order and with swapped nodes on each run, so the deck hash of every extracted deck would change on every build and the cache never hit.
     - medium
     - Fixed. The netlist is rewritten in a canonical form (node pairs sorted, lines sorted, renumbered, zeros kept), and the extraction is a file target on the GDS, Magic's technology files and the script. Ten raw runs gave 3, 6 and 8 different files of the three sample cells.
     - ``tests/test_extracted.py`` (two extractions give identical files; a shuffled and swapped copy gives the same canonical text)
   * - X5
     - The plan counted 28 capacitors on ``sg13g2_nand4_1``; Magic writes 35, four of value 0.
     - low
     - Corrected.
     - ``tests/test_extracted.py`` (8 devices and 35 capacitors, four of them 0)
   * - D2
     - From the review of the path gate's plan: CI's list "the first vectors of the stratified sample" holds only ``a[3]`` (13 rising, 13 falling) and two ``a[2]``, because the sample keeps the port order, so neither T2 case is in it and a class may have no path.
     - high
     - Fixed. CI takes its own seeded draw of one vector for every input and edge and the two named vectors of ``tests/cases/paths_adder_mux.toml``, and a class with no path fails the check.
     - ``make check-paths`` in ``make check``, with both classes present (``doc/method.md``, Results); ``tests/test_paths_timed.py`` (a class with no path fails, and the chain, which has no class-M path, fails)
   * - D3
     - Class M judged over the whole path puts a path whose side input settles one stage early (a shorter branch of the same input) under the 20% bound, though its stage switches with steady inputs, and that side input's false ``when`` edge is never disabled.
     - medium
     - Fixed. Each stage has its own window, from its on-path input leaving 10% of the swing to its output's 50% crossing, and only a side input that moves by more than 10% of the supply inside its own stage's window makes the path M. The proc evaluates each ``when`` under the values after the edge.
     - ``tests/test_paths_classes.py`` (a side input moving 0.099 and 0.101 of the supply inside the window, and a whole swing that ends 0.5 ps before it)
   * - D4
     - OpenSTA prints a ``when`` in the edge's name with its own printer (``!A1*A2`` for ``!A1&A2``), and the committed sample's conditions were all single literals, so a proc that mishandled longer conditions would pass its only test.
     - medium
     - Fixed. ``sg13g2_o21ai_1`` joins the committed sample (``liberty/sample_cells.txt``); the proc's second test holds A1 at 1 and A2 at 0 with the ``A1&A2`` B1 to Y ``rise_transition`` tripled; the proc stops on a condition it cannot evaluate.
     - ``tests/test_vector_arcs.py``
   * - D5
     - ``utsens pending`` failed a row of the accuracy checks ``arcs``, ``reference``, ``rank_exhaustive`` and ``effort_heldout`` only, so a timed-path row could come back and pass.
     - low
     - Fixed. ``paths`` joins the accuracy checks in the commit that deletes ``release1:paths`` from ``signoff/pending``.
     - ``tests/test_pending.py`` (a ``paths`` row fails)
