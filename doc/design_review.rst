Design review findings
======================

This table follows the findings of the design review of the Opvert plan, by their numbers there, and the cases of the second review of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - The kelvin fault shifts every sweep by 273.15 K, and the fit absorbs the shift, so the replay alone stays within its bound.
     - high
     - Every sweep reads back ngspice's simulated temperature and reports ``temperature_error_k``. The baseline bench compares tt and ff with their committed baselines, and ``spec:baseline_moved`` holds the moved count to zero in CI.
     - Two [[fault]] entries in signoff/devices.toml apply the kelvin patch. One is caught by ``spec:temperature_readback`` (273.15 K), the other by ``spec:baseline_moved`` (every fit fails under the fault, so all 60 fits of tt change kind).
   * - O2
     - A detector that takes the minimum reports ``none`` for a peaked arc, and a comparison of a temperature with ``none`` crashes or is skipped.
     - medium
     - A change of kind counts as a move, and the worst-case temperature is reported beside the turns.
     - For device coefficients, tests/test_compare.py: a failed fit (``none``) on either side and a device or parameter present on one side only each count as a move, in both orders, and ``none`` on both sides is none. The inversion detector and its fault are not built yet (``opvert:inversion:prediction``, ``opvert:faults:inversion_minimum``).
   * - O3
     - A voltage_map taken from the nearest kit header puts 1.8 V into a 1.4 V corner.
     - medium
     - Supply and temperature attributes are written from the corner and checked against the kit where it ships that corner.
     - tests/test_liberty.py writes the header of tt_n40C_1v40, which the kit does not ship (1.4 V on VPWR, KAPWR and VPB, -40 C, operating_conditions tt_n40C_1v40). ``opvert cells`` checks every written header against the kit's at the kit corners and stops a corner that disagrees (tests/test_kit.py, one voltage_map entry off by 0.01 V). signoff's liberty check passes the conditions of all four corners of signoff/cells.toml, tt_n40C_1v40 among them.
   * - O4
     - The latch runs through special_nfet_01v8 and hvt pfet sizes that the watch never swept, and its four-stage arc was weighted as two.
     - medium
     - Device geometries are collected from the extracted netlists, and stages are weighted by measured crossings.
     - ``opvert geometries`` collects the seven cell devices (special_nfet_01v8 0.36/0.15 among them) from the six cells' extracted netlists into opvert/cell_devices.toml, and the watch sweeps, fits and replays them (tests/test_geometries.py). The latch itself is now characterised on its extracted netlist at every written corner, so its D to Q and SLEEP_B to Q arcs exist to be weighted. The stage weighting is not built yet (``opvert:inversion:prediction``).
   * - O5
     - report_dcalc points that miss would steer grid refinement, so a miss could be refined away.
     - medium
     - The grid is placed from its own sweep and frozen before the check points are drawn.
     - Not built yet (``opvert:sta:report_dcalc``).
   * - L1
     - The latch's constraint probes on the passing side leave Q unmoved, so a delay measurement returns nothing.
     - high
     - Probes are classified by outcome. A setup or pulse probe passes when Q reaches the new rail within 10 % and its delay is within the kit's ``violation_delay_degrade_pct`` (10 %) of the unconstrained delay, and is lost when Q never crosses. A hold probe passes when Q stays within 10 % of its stored rail for the whole run. Only an ngspice error or a run that does not converge stops the cell. The window is sized as in W1.
     - tests/test_latch.py (Q that never moves is lost for setup and kept for hold, a delay and a level just past each limit, a probe whose ngspice run fails stops the cell by name), tests/test_bisection.py (one probe on each side of each limit, negative limits), tests/test_latch_ngspice.py (the setup time at tt_025C_1v80 against a fine sweep of the data edge in a separate deck, 0.09 ps apart for D rise and 0.70 ps for D fall), and signoff's arcs check of the setup, hold and pulse width at the four corners of the CI sample.
   * - L2
     - Under the kelvin fault, an empty extraction window raised inside the bench, and signoff counts a crash as no catch.
     - high
     - An empty window, and a sweep that ngspice could not finish, is recorded as a failure and the bench goes on. The read-back temperature is printed as a value.
     - tests/test_extract.py (a curve with no weak-inversion decade), and the ``kelvin_temperature`` fault, under which every sweep fails to converge and the bench still prints ``temperature_error_k = 273.15``. The baseline bench goes on in the same way and prints ``moved = 60`` under the fault.
   * - L3
     - A delay that moves less than reltol's noise lets the argmax land on noise.
     - medium
     - The detector measures its own repeatability and accepts a turn only above five times it.
     - Not built yet (``opvert:inversion:prediction``).
   * - L4
     - One left-out cell breaks the fixed timed path, so the path check cannot run.
     - medium
     - The path is built per corner from the written cells.
     - Not built yet (``opvert:sta:timed_path``).
   * - L5
     - write_path_spice writes no ``.temp``, so a path at -40 C runs at 27 C.
     - medium
     - A model file per corner holds the section, ``.temp`` and options, and the runner reads the temperature back.
     - Not built yet (``opvert:sta:timed_path``).
   * - L6
     - The section check would accept ``tt_mm`` and ``mc``, which load random mismatch.
     - medium
     - Only the plain process sections are accepted.
     - tests/test_config.py (``tt_mm``, ``ff_mm`` and ``mc`` refused, and configs/ss.toml, ff.toml, sf.toml, fs.toml and tt_trap.toml accepted).
   * - B1
     - A geometric 10 by 10 grid misses the between-point bound at 7 of 16 kit corners.
     - high
     - The index is placed per arc and corner from a placement sweep, with points around zero crossings.
     - tests/test_grid.py places the index of a made-up delay surface that crosses zero, keeps the points around the crossing, and shows that dropping any other interior point breaks the bound. signoff's arcs check (a grid point and a point between grid points of every table) passed at the 4 corners of signoff/cells.toml and the 13 of signoff/kit_corners.toml, on Liberty built at commit f07330f. The largest placed table is 12 by 12 (isobufsrc_4 SLEEP to X fall at ff_n40C_1v76).
   * - B2
     - Nine device processes spent 72 s loading models alone.
     - medium
     - One process holds every device of a configuration.
     - .ci/run prints the device watch's CPU time against its 30 s benchmark. With the 12 devices of this release the tt watch took 7.8 s of CPU on the tree of commit e31c771.
   * - B3
     - The baseline came to 9.4 KB a configuration.
     - medium
     - Derived numbers are recomputed, and a configuration's baseline is at most 4 KB.
     - ``opvert baseline`` stores only the coefficients and standard errors at four significant digits and refuses a part over 4 KB. baseline/tt/devices.txt and baseline/ff/devices.txt hold 12 devices in about 3.7 KB each, and tests/test_baseline.py checks both sizes and reproduces both files from fresh runs.
   * - B4
     - The CI budget left out the inversion sweep and signoff's reruns.
     - medium
     - Each item has its own budget line, and CI prints its time per stage.
     - .ci/run prints each stage's time beside its budget.
   * - B5
     - The per-cell budget named an impossible unit and gave the latch no margin.
     - medium
     - The unit is one cell, one section and one supply, with a separate latch line.
     - ``opvert cells`` runs one ngspice process per cell, section and supply, and prints each process's CPU time against the 40 s benchmark of one cell at one corner. In the build of all 16 kit corners and tt_n40C_1v40 at commit f07330f, the largest one-corner process was isobufsrc_4 at ss_n40C_1v28 and at tt_n40C_1v40, 28.7 s each including its model load and grid placement, and the two-corner process of isobufsrc_4 at ff and 1.95 V took 60.8 s. In the grid build at commit b106f20, the processes of six temperatures took 65.3 s to 80.2 s of CPU for clkinvkapwr_2, 155.4 s to 197.3 s for inputiso1p_1, inputiso0n_1 and clkbufkapwr_8, and 303.6 s to 373.6 s for isobufsrc_4, against the budget's 90 s, and 776.7 s to 860.9 s for the latch against its 240 s. These misses stand on signoff/pending (``opvert:budget:cell_corner_cpu``, ``opvert:budget:latch_corner_cpu``, ``opvert:budget:grid_wall``).
   * - C1
     - A maximum-only detector reports nothing useful for troughs and monotonic arcs.
     - high
     - Every sign change of dDelay/dT is reported with its kind, and the worst-case temperature separately.
     - Not built yet (``opvert:inversion:prediction``).
   * - R1
     - The baseline delay and the inversion sweep sit at a grid point that moves with the model under test, so a slower model at a smaller load shows no move.
     - medium
     - One slew and load per arc is committed in ns and pF, independent of the placed index, and a comparison of two result sets measured at different points is refused.
     - opvert/measurement_points.toml holds one point per arc with its reason, checked before any simulation (tests/test_grid_build.py: a missing, unknown, repeated or unreasoned point, and one just outside the cell's range). The cell baseline and every grid corner measure there. ``opvert compare`` refuses two cell result sets whose points, supplies or temperatures differ (tests/test_cell_watch.py, exit 2 naming the arc). The inversion sweeps are not built yet (``opvert:inversion:prediction``).
   * - R2
     - A small turn near one end of the range makes a steep arc ``flat``, which hides a reversed slope.
     - medium
     - An arc is ``flat`` only when its whole delay span is below the threshold. An unresolved turn is dropped and the overall slope is reported.
     - Not built yet (``opvert:review:flat_rule``).
   * - R3
     - The locked cells limits held no ``baseline_moved`` row, so moved arc delays and inversion temperatures passed sign-off.
     - high
     - The cells specification now holds ``baseline_moved`` (arc delays at each arc's committed slew and load, worst-case and inversion temperatures), with rows of their own for the report_dcalc check (``dcalc_unseen``, ``dcalc_coverage``) and the timed path (``timed_path``). The project's stand-in gate is no longer planned.
     - The cell baseline bench (``opvert bench cell-baseline``) measures tt and ff at the committed points and prints ``baseline.moved`` for ``spec:baseline_moved`` in signoff/cells.toml, marked ``no_corners`` (signoff 1.6c still runs it at each corner, ``opvert:tool:no_corners_reruns``). In the CI run of commit 48e9d1e it printed ``moved = 0`` at all four corners. It covers arc delays (tests/test_cell_watch.py: a delay just inside and just past its bound, for a large and a small delay, and unequal moves in both orders). Worst-case and inversion temperatures and the min-for-max [[fault]] are not built yet (``opvert:cells:baseline_turns``, ``opvert:faults:inversion_minimum``).

Review of the device watch and the five cells
---------------------------------------------

A review of the built device watch and the five combinational cells ran the commands as a new user would and drew 30 random mutations of the code (24 were caught and one was equivalent). Its findings and their repairs follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - ``opvert cells`` stopped by a failure left three new and two old Liberty files in one corner folder, and ``opvert devices`` stopped by a killed ngspice left the previous coefficients.json and summary.md.
     - high
     - The old results of the named corners or configuration are removed before the run. Each corner is written into a staging folder and put in place only when every cell is written, and the two device results are put in place together. A coefficients.json whose run recorded an extraction failure is refused as a comparison side.
     - tests/test_build.py (a stand-in session that fails on its third cell over an earlier good build, an unforeseen stop, one failed corner of two), tests/test_watch.py (a killed sweep over earlier results), and a real ``opvert cells`` run with one ngspice session killed.
   * - V2
     - Bad inputs reached ngspice. A cell missing from opvert/cell_ranges.toml gave a bare KeyError after a minute, ``tt_025C_9v99`` stalled ngspice, an empty configuration ran tt under its own name, a netlist cut before ``.ends`` was read, and ``opvert compare`` ran its sweep before it read the stored side.
     - high
     - Corners, cells, ranges and netlists are checked before the first ngspice process, a corner's supply must lie within 1.20 V to 1.95 V, a configuration file must name its section, a subcircuit needs its ``.ends``, and compare reads every stored side first. The corner name must also have the kit's form (``025C``, not ``25C``), which the corner tests found.
     - tests/test_build.py, tests/test_corners.py, tests/test_config.py, tests/test_geometries.py, tests/test_baseline.py.
   * - V3
     - ``opvert compare`` exited with 1 both for a move and for an error, and a killed ngspice read as exit code -9.
     - medium
     - Every command exits with 0, 1 (compare only, something moved) or 2 (an error, including an unforeseen one), and a killed ngspice is named by its signal.
     - tests/test_baseline.py, tests/test_cli.py, tests/test_spice.py, tests/test_session.py, tests/test_sweep.py.
   * - V4
     - Five mutations survived: a LEF macro held twice, an area finer than two decimals, a cell group with two names, a move with no bound, and a wave of exactly two rows.
     - medium
     - A cell group with other than one name is now refused. The other four needed only a case.
     - tests/test_kit.py, tests/test_liberty.py, tests/test_compare.py, tests/test_characterize.py. Each case was run against its mutation and caught it.
   * - V5
     - tests/test_session.py::test_missing_ngspice_stops failed about one run in thirty, because a missing ngspice showed only as stdbuf's exit code 127, before or after the first write.
     - low
     - A session and a batch run refuse a missing ngspice or stdbuf before they start a process.
     - The test ran 50 times in a loop without a failure.

Review of the cell plans
------------------------

Before the latch, grid and inversion work was planned in detail, a reader with no part in the plan ran OpenSTA and Yosys on a six-cell library and found five faults in the plan. Their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A fixed -2 ns to +2 ns search window cannot hold the latch's constraints. At a 1.5 ns enable slew every pulse inside it leaves Q unchanged, and bisection settles 20 % short with no error.
     - high
     - Each setup and hold window is sized per corner and slew pair as the larger input ramp over two plus the largest measured D to Q or SLEEP_B to Q delay, on either side of zero. The pulse-width search starts at the enable ramp's rail-to-rail time (slew / 0.6), a floor that is returned when it passes. Both ends are probed first, the window doubles up to four times before the cell stops with ``LimitOutsideWindow``, and the step count follows from the width at 1 ps.
     - tests/test_bisection.py (limits outside the first window in both directions, the window doubling, a limit at the last doubling, one beyond it, the floor), and signoff's constraint check at the four corners of the CI sample.
   * - W2
     - OpenSTA does not time a path through the transparent latch.
     - high
     - Two paths per corner, one ending at D with a clock on SLEEP_B and one starting at SLEEP_B.
     - Not built yet (``opvert:sta:timed_path``).
   * - W3
     - Inversion results at 16 supplies overfill the baseline and CI.
     - high
     - The baseline and CI use the four grid supplies. Device and cell parts are each at most 4 KB a configuration.
     - ``opvert baseline`` refuses a part over 4 KB. The cell parts of tt and ff hold 20 arc edges at three temperatures in about 1.5 KB each, beside device parts of 3.7 KB (tests/test_cell_watch.py reads both whole files back and checks their size). The inversion results are not built yet (``opvert:cells:baseline_turns``).
   * - W4
     - One process per cell and section leaves the latch alone for minutes on the grid.
     - medium
     - One process per cell, section and supply, at most one per core, the latch's started first.
     - ``opvert cells configs/tt.toml --grid`` runs 24 processes, the latch's four first, and prints each one's CPU and wall time and the total (tests/test_grid_build.py: 24 tasks with the latch's first, at most one worker per core). At commit b106f20 on 8 cores it took 1065.4 s of wall time and 6974.3 s of CPU. Each latch process ran alone for 814 s to 902 s, so the 10-minute target is missed (``opvert:budget:grid_wall``).
   * - W5
     - The Yosys wrapper needs the latch and an inverter, so a left-out cell fails CI through the mapping.
     - medium
     - The wrapper is built per corner from the written cells, and a left-out cell is listed against the mapping. ABC also needs the buffer: without clkbufkapwr_8 it stops with "genlib library reader cannot detect the buffer gate", and with fewer than three cell classes it refuses the library. The logic part therefore needs the inverter, the buffer and one two-input cell, and without them the corner maps the latch alone.
     - tests/test_mapping.py (the full set maps and is proved, a netlist with one cell exchanged and one with the latch's pins swapped fail the proof, a set without the latch, without the inverter and without the buffer map their reduced wrappers and list what was left out), and ``opvert map`` on the four corners of the CI sample in CI.
