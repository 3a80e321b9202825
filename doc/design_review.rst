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
     - For device coefficients, tests/test_compare.py: a failed fit (``none``) on either side and a device or parameter present on one side only each count as a move, in both orders, and ``none`` on both sides is none. For the inversion results, tests/test_inversion_compare.py: a worst-case temperature against ``u`` (not resolved), ``none`` or ``flat`` against a turn, ``none+`` against ``none-`` and a peak against a trough each count as a move, in both orders, and so does a turn 10.01 K away but not one 10 K away. The [[fault]] ``inversion_minimum`` in signoff/cells.toml applies tests/faults/inversion_minimum.patch (the detector's argmax becomes argmin) and is caught by ``spec:baseline_moved``. tests/test_cell_watch.py asserts that the fault's sample holds a resolved worst-case temperature at one end of the range where the stored delays show the other end is faster (all 20 arc edges of tt and of ff qualify), and tests/test_inversion_fault.py applies the patch to a copy and checks that a falling delay's worst case moves from -40 C to 125 C.
   * - O3
     - A voltage_map taken from the nearest kit header puts 1.8 V into a 1.4 V corner.
     - medium
     - Supply and temperature attributes are written from the corner and checked against the kit where it ships that corner.
     - tests/test_liberty.py writes the header of tt_n40C_1v40, which the kit does not ship (1.4 V on VPWR, KAPWR and VPB, -40 C, operating_conditions tt_n40C_1v40). ``opvert cells`` checks every written header against the kit's at the kit corners and stops a corner that disagrees (tests/test_kit.py, one voltage_map entry off by 0.01 V). signoff's liberty check passes the conditions of all four corners of signoff/cells.toml, tt_n40C_1v40 among them.
   * - O4
     - The latch runs through special_nfet_01v8 and hvt pfet sizes that the watch never swept, and its four-stage arc was weighted as two.
     - medium
     - Device geometries are collected from the extracted netlists, and stages are weighted by measured crossings.
     - ``opvert geometries`` collects the seven cell devices (special_nfet_01v8 0.36/0.15 among them) from the six cells' extracted netlists into opvert/cell_devices.toml, and the watch sweeps, fits and replays them (tests/test_geometries.py). ``opvert inversion`` reads each arc's stages from the extracted netlist with the internal node crossings of one transient at 25 C. It traces back from the output, and each net's trigger is the last gate net to cross before it among the devices of its conducting paths to the rail of its edge (devices that conduct once the arc has switched, by their gates' crossings). Each stage is weighted by its delay share. The latch's SLEEP_B to Q rise arc gives four stages (SLEEP_B, a_27_47, a_193_47, a_476_47, Q) with special_nfet_01v8 0.36/0.15 and nfet_01v8 0.42/0.15 in series on the third, and its SLEEP_B to Q fall arc three, with a_476_47 rising through pfet_01v8_hvt 0.42/0.15 and 0.64/0.15 (X2 and X0) and not through the keeper pfets, whose gate has risen (tests/test_inversion_stages.py).
   * - O5
     - report_dcalc points that miss would steer grid refinement, so a miss could be refined away.
     - medium
     - The grid is placed from its own sweep and frozen before the check points are drawn. The dcalc bench draws its three points per arc edge from the written index and a fixed seed alone (the seed and the index values seed the stream), reads the written Liberty and never writes it, and lists each miss by name.
     - tests/test_dcalc_points.py (the same seed and index give the same points whatever was drawn before, every point off the grid in both axes by a tenth of its interval, the last-interval point, an index of two values, an index of one value refused by name), tests/test_dcalc_bench.py (a planted clkinvkapwr_2 table cut to its first and last slew, exact at its grid points, misses at an unseen point in ngspice, is listed and is left as written), and signoff's rows ``dcalc_unseen`` and ``dcalc_coverage`` at the four corners of the CI sample.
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
     - The detector reruns -40, 45 and 125 C at reltol = 1e-5 with a 2 ps step cap and takes the largest difference from the sweep as its repeatability, so a turn must stand five repeatabilities above the delay on both sides (tests/test_inversion_detect.py: a reversal exactly at the threshold and just under it, a flat curve with added noise, a peak and a trough in both orders). At tt the measured thresholds keep the sub-picosecond turns of the plan's grid study unresolved, so every tt arc edge keeps one slope at the four grid supplies (see the inversion report).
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
     - The detector reports every accepted sign change with its kind, and the worst-case temperature with whether it is resolved (tests/test_inversion_detect.py: peak, trough and monotonic curves in both orders, an argmax test that guards the max/min choice). The ff baseline holds troughs (clkbufkapwr_8 A to X fall at 1.80 V, 93.4 C) beside monotonic arcs. The min/max [[fault]] ``inversion_minimum`` is caught by ``spec:baseline_moved``.
   * - R1
     - The baseline delay and the inversion sweep sit at a grid point that moves with the model under test, so a slower model at a smaller load shows no move.
     - medium
     - One slew and load per arc is committed in ns and pF, independent of the placed index, and a comparison of two result sets measured at different points is refused.
     - opvert/measurement_points.toml holds one point per arc with its reason, checked before any simulation (tests/test_grid_build.py: a missing, unknown, repeated or unreasoned point, and one just outside the cell's range). The cell baseline, every grid corner and every inversion sweep measure there. ``opvert compare`` refuses two cell result sets whose points, supplies, temperatures or inversion supplies differ (tests/test_cell_watch.py, exit 2 naming the arc or the supplies), and the cell baseline bench refuses a stored set at other inversion supplies before it measures.
   * - R2
     - A small turn near one end of the range makes a steep arc ``flat``, which hides a reversed slope.
     - medium
     - An arc is ``flat`` only when its whole delay span is below the threshold. An unresolved turn is dropped and the overall slope is reported.
     - tests/test_inversion_detect.py: the steep arc with a 20 ps parabolic fall from a peak at -30 C and its mirror (peak at 115 C), both at a 0.1 ps repeatability, keep their overall slope (``none``), are not ``flat``, and report the worst-case temperature at the peak (-30 C, or 115 C mirrored) as resolved, because every sample within the threshold of the peak lies in one run around it and no rival maximum stands apart. A flat curve is ``flat`` only when its whole span lies below the threshold, tested just past and just inside.
   * - R3
     - The locked cells limits held no ``baseline_moved`` row, so moved arc delays and inversion temperatures passed sign-off.
     - high
     - The cells specification now holds ``baseline_moved`` (arc delays at each arc's committed slew and load, worst-case and inversion temperatures), with rows of their own for the report_dcalc check (``dcalc_unseen``, ``dcalc_coverage``) and the timed path (``timed_path``). The project's stand-in gate is no longer planned.
     - The cell baseline bench (``opvert bench cell-baseline``) measures tt and ff at the committed points and prints ``baseline.moved`` for ``spec:baseline_moved`` in signoff/cells.toml, marked ``no_corners``, and the locked row is judged at tt_025C_1v80 alone, so signoff runs it once. In the CI run of commit 48e9d1e, when signoff still ran it at each corner, it printed ``moved = 0`` at all four. It covers arc delays (tests/test_cell_watch.py: a delay just inside and just past its bound, for a large and a small delay, and unequal moves in both orders). Worst-case and inversion temperatures and the min-for-max [[fault]] are not built yet (``opvert:cells:baseline_turns``, ``opvert:faults:inversion_minimum``).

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

Review of the cell watch
------------------------

A review of the built cell watch at commit 71db018 tried the commands as a new user would and drew 30 random mutations (seed 20261221) over latch.py, mapping.py, points.py, report.py, grid.py and the cell comparison, of which 24 were caught. Its findings and their repairs follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - Two ``opvert cells`` on one checkout shared the run and staging folders. The first stopped with ``MissingOutput`` because the second emptied them, and the second printed ``wrote 1 libraries``, exited 0 and placed a corner without clkinvkapwr_2. Started together, the second deleted the corner's old results before it stopped.
     - high
     - Every command that writes into build/ takes build/.opvert.lock (a file locked with ``flock`` that holds the run's process id and command line) before it removes or writes anything there, and a folder outside build/ named by ``--out`` or ``--root`` is locked too. A second run is refused by name with exit 2 and the other run's id. A lock whose process is gone is reported and taken over. The benches that signoff runs take no lock. Each run stages its corners in a folder of its own, and a corner is placed only when every cell's Liberty and grid record are on disk there, counted from disk.
     - tests/test_lock.py (a second take refused with the holder's pid and command line, a released lock taken silently, a gone run's lock reported and taken over, ``cells``, ``devices``, ``map``, ``baseline`` and ``compare`` refused with exit 2 while another process holds build/ and nothing removed, ``compare`` of two stored sides run beside it), tests/test_build_runs.py (a second ``opvert cells`` refused while a first run with stand-in characterisers waits in its first cell, which then places its whole corner, and a corner with one Liberty file taken from its staging folder not placed). Runs on a clone of commit b086037: a second ``opvert cells configs/tt.toml --corner tt_100C_1v80`` started 4 s after the first exited 2 with the first run's pid, and so did ``opvert map``, ``opvert devices`` and ``opvert baseline --root`` started during a first ``opvert cells``, which then wrote its 6 libraries and exited 0. An ``opvert devices`` killed with SIGKILL left its lock, and the next ``opvert devices`` reported that run's pid, took the lock over and ran to the end.
   * - N2
     - With the latch's ngspice killed during ``opvert cells``, the progress looked normal and the run spent 7.6 more minutes on five cells of a corner that could not be written before it named the signal.
     - high
     - A failure is printed when it happens and marks its corner. The corner's tasks that have not started are cancelled, a running ngspice that serves only failed corners is ended by its process id, and a process that also serves other corners skips the failed one. The run exits 2 at the end, and its other corners go on and are placed when complete.
     - tests/test_build_runs.py (with one process, the third cell's failure printed before its progress line and the last two cells starting no session; with two processes, the first cell's running ngspice ended by its pid when the second cell fails and the last three starting no session; the 1.6 V corner placed while the 1.8 V corner fails), and tests/test_build.py. Run on the same clone: the latch's ngspice was killed with SIGKILL 24 s into ``opvert cells configs/tt.toml --corner tt_100C_1v80`` on six cores. The failure was printed at once, the running ngspice of isobufsrc_4 was ended by its pid, no corner was written, and the run exited 2 within 1 s of the kill.
   * - N3
     - A tt baseline written at 1.6 V and compared with configs/tt.toml (1.8 V) gave ``moved = 112`` and exit 1, which reads as a model regression. The supply stood only in a comment line.
     - high
     - The device part states its supply and its fit and unseen temperatures as data lines, coefficients.json carries them, and ``opvert compare`` refuses two device result sets measured at another supply or other temperatures by name with exit 2, before any sweep where a side is a configuration. ``opvert report`` of two configurations and both baseline benches check the same before they run. The model library, section and option set stay comparable.
     - tests/test_baseline.py (another supply, fit temperatures and unseen temperatures refused in both orders between stored sides, coefficients.json files and configurations, with no run; equal conditions with the temperatures in another order still compared; the report refused before its sweeps), tests/test_cell_watch.py (the cell baseline bench refuses a stored set at 1.6 V before measuring). The committed baselines were written again by ``opvert baseline``, and no number in them moved.
   * - N4
     - A device baseline cut at a line end gave ``device missing in B`` and ``moved = 30`` (exit 1), and a cut cell baseline ``moved = 9``.
     - high
     - Each part ends with a line that counts what it holds (``end 12 devices 60 rows``, ``end 6 cells 10 points 20 delays``). A file without it, with a count that disagrees, or with any line after it is refused by name with exit 2.
     - tests/test_baseline.py and tests/test_cell_watch.py (both committed parts cut after every line, a count that disagrees, a line or a blank line after the end, a garbled end line, and a baseline of the earlier form without conditions or end).
   * - N5
     - ``opvert devices`` at vdd = 1.0 V ran to the end with 496 extraction failures and printed them as one line of 52 KB. The configuration took 0.5 V to 2.0 V, while a corner takes 1.20 V to 1.95 V. ``devices``, ``cells`` and ``compare`` with a build folder that could not be written ended in an OSError traceback.
     - medium
     - The device supply is checked against 1.50 V to 1.95 V, with its reason, before the sweep. The gate sweep ends at vdd, and below 1.50 V it misses the transconductance peak of the hvt pfet at -40 C (device watch runs of tt from 1.20 V to 1.80 V in 0.05 V steps failed up to 1.40 V, and sf still failed at 1.45 V). The top is the corners' 1.95 V. A run with failures prints their count and the first five, each on its own line, and summary.md lists them all under one heading. ``opvert baseline`` does the same. Every folder a command writes into is made and written once before the first simulation, so one that cannot be written is refused by name with exit 2, and a refused run leaves no new folder behind.
     - tests/test_config.py (1.49, 1.4999, 1.96 and 1.9501 V refused before any run and 1.50 and 1.95 V accepted), tests/test_cli.py (the benches' supply), tests/test_watch.py (80 failures, and five and six, for ``devices`` and ``baseline``), tests/test_report.py, tests/test_lock.py (build/devices, build/lib and build/compare each a file).
   * - N6
     - On a system Python that refuses ``pip install`` into itself (Debian's externally managed python3), the README's commands failed, and the Yosys scripts in the top-level yosys/ folder were found only by an editable install.
     - medium
     - The scripts lie in opvert/yosys and are package data. The README makes and activates a virtual environment first on such a Python, states no fixed test count, and names the time of each of its two commands with the run that measured it. The test extra brings setuptools 70.1 or newer, which builds a wheel offline without the wheel package.
     - tests/test_install.py (a copy of the checkout installed with pip, not editable and without the network, imports opvert.cells.mapping from the install, whose YOSYS_FOLDER holds map.ys, prove.ys and wrapper.v beside the decks and tables; a copy whose package data leaves out yosys/ installs without the scripts; a garbled pyproject.toml fails by name). The install and tests/test_config.py were also run in a virtual environment made from the system's Python 3.13.5.
   * - N7
     - Six mutations survived, because no test ran the latch's ``setup_and_hold``, ``pulse_width`` or ``leakage``: the pulse-width curve with its index and values exchanged, the leakage states with D and SLEEP_B exchanged, the pulse probe stopped at twice the closing ramp, the setup search with its name and outcome exchanged, the constraint slews drawn from the greatest to the least (refused by the Liberty writer only after the whole characterisation), and the Yosys failure message read with its log and folder exchanged.
     - medium
     - The latch characteriser refuses constraint slews that do not increase strictly when it is made (``UnorderedConstraintSlews``), before any transient. The other five needed only a case.
     - tests/test_latch_probes.py (stand-in probes and a stand-in session without ngspice: setup and hold limits that differ by edge and by each slew land in their own table cells, pulse widths whose worse edge changes between slews, the pulse probe's stop one tail past its closing ramp, the six leakage states stored as named, and slews reversed, equal, not a number and a millionth apart) and tests/test_mapping.py (a stand-in yosys that writes two ERROR lines to its log and exits 1). Each of the six mutations was applied alone to a copy of the tree, and each failed at least one of these tests.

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
     - ``opvert baseline`` refuses a part over 4 KB. The cell parts of tt and ff hold the 20 arc edges' delays at three temperatures and their worst-case and inversion temperatures at the four grid supplies in 2737 and 2754 bytes, beside device parts of 3.7 KB (tests/test_cell_watch.py reads both whole files back and checks their size). The study over 1.20 V to 1.95 V runs with ``opvert cells CONFIG --grid`` outside CI. signoff runs the cell baseline bench once, at tt_025C_1v80, where the locked row ``baseline_moved`` is judged. In the CI run of commit 5607a78, when signoff still ran it at each of the four corners, each run took 323.8 s to 404.9 s of CPU against its 5 minutes, which stands on signoff/pending (``opvert:budget:cell_baseline_cpu``).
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
