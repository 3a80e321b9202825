# Opvert user guide

Opvert watches how the temperature behaviour of the sky130 devices and low-power cells moves when the model library, the corner section or the ngspice options change. Release 0.1, the device watch, is built, and release 0.2, the cell watch, writes Liberty for its six cells. The device watch sweeps the kit's transistors, extracts their parameters at each temperature, fits each parameter over temperature, replays the fit at temperatures that the fit did not use, and compares the fitted coefficients of one configuration with a committed baseline or with a second configuration.

## Device watch

A run goes through these stages. Each stage reads what the one before it wrote.

| stage | does | module |
|---|---|---|
| configuration | reads and checks configs/NAME.toml | `opvert.config` |
| sweep | one ngspice process for every device and temperature | `opvert.devices.sweep`, deck `opvert/decks/device_sweep.sp` |
| extraction | VTH, SS, slope factor, mu0 and theta at each temperature | `opvert.devices.extract` |
| fit | P300, a1 and a2 with their standard errors | `opvert.devices.fit` |
| replay | worst error of the fit at the unseen temperatures | `opvert.devices.replay` |
| results | coefficients.json and summary.md | `opvert.devices.report` |
| comparison | quantities that moved beyond their bounds | `opvert.compare`, bounds in `opvert/bounds.toml` |
| baseline | the committed coefficients of tt and ff | `opvert.baseline`, files in baseline/ |
| report | report.md with a plot per device | `opvert.devices.report`, `opvert.devices.plots` |

Run it with `python3 -m opvert devices configs/tt.toml`. The results go to build/devices/tt/, and the run folder with the deck, the ngspice output and the `wrdata` files goes to build/devices/tt/run/. The old coefficients.json and summary.md are removed before the sweep starts, and the new ones are written beside the results and put in place together, so a run that stops leaves no result from an earlier run beside its own folder. The command prints a progress line as each temperature's sweep starts, then the worst replay error of each parameter and its own CPU time, user and child processes together, against a benchmark of 30 s.

| command | does |
|---|---|
| `opvert devices CONFIG` | runs the device watch and writes coefficients.json and summary.md |
| `opvert compare A B` | lists every quantity that moved beyond its bound between two result sets |
| `opvert baseline CONFIG...` | writes the committed baseline of each configuration |
| `opvert report CONFIG [CONFIG]` | writes build/devices/report.md with plots, and a comparison section for two configurations |
| `opvert geometries` | collects the watched cells' devices from their extracted netlists |
| `opvert cells CONFIG --corner NAME` | characterises the cells and writes Liberty per corner (see Cell watch) |
| `opvert loads CONFIG --corner NAME` | prints each cell's largest load (see Cell watch) |
| `opvert bench replay`, `opvert bench baseline` | the signoff benches (see Sign-off) |

Every command exits with the same codes, so a script can tell a regression from a broken run.

| exit status | meaning |
|---|---|
| 0 | the command ran, and for `opvert compare` nothing moved |
| 1 | `opvert compare` only: a quantity moved beyond its bound |
| 2 | an error: a refused input, a failed extraction or cell, an ngspice run that failed or was killed (named by its signal, such as SIGKILL), or an unforeseen error with its traceback |

### One run at a time

Every command that writes into build/ (`devices`, `cells`, `map`, `baseline`, `loads`, `geometries`, `report`, `grid-report`, and `compare` when it runs a configuration) first takes the lock build/.opvert.lock, before it removes or writes anything there. A command whose `--out` or `--root` lies outside build/ locks that folder too. The lock is a file created in place and locked with `flock`, and it holds the run's process id and command line. A second command on the same checkout is refused with exit status 2 and the other run's id:

    opvert: FolderLocked: build is in use by opvert run pid 22262 (opvert cells configs/tt.toml --corner tt_100C_1v80); wait for it to end, or remove build/.opvert.lock if that process is gone

The kernel drops the lock when its process ends, so a lock left by a run that was killed is reported, with that run's id, and taken over. The benches that signoff runs (`opvert bench ...`) write only into the folder that signoff gives them, take no lock, and run beside each other. `opvert compare` of two stored sides writes nothing and takes no lock either. Every folder that a command writes into is made and written once before the first simulation, so a folder that cannot be written (a file in its place, or a read-only mount) is refused by name with exit status 2.

### Configuration

A configuration is a TOML file. It must name its `section`, and any other key that is left out takes its default.

| key | default | meaning |
|---|---|---|
| `models` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | model library |
| `section` | none, required | `.lib` section, one of `tt`, `ss`, `ff`, `sf`, `fs` |
| `options` | `klu method=gear reltol=1e-3` | ngspice options under test |
| `vdd` | 1.8 | supply (V, 1.50 to 1.95), the drain bias of the saturation sweep and the top of the gate sweep |
| `fit_temperatures` | -40, -15, 0, 25, 55, 85, 100, 125 | temperatures of the fit (C) |
| `unseen_temperatures` | -30, 10, 40, 70, 110 | temperatures of the replay (C) |
| `extrapolated_temperatures` | none | temperatures outside -40 C to 125 C to simulate and show |

Each committed configuration names its section and only what differs from the other defaults (configs/tt.toml spells every default out).

| file | section | options |
|---|---|---|
| configs/tt.toml | tt | default |
| configs/ss.toml | ss | default |
| configs/ff.toml | ff | default |
| configs/sf.toml | sf (slow nfet, fast pfet) | default |
| configs/fs.toml | fs (fast nfet, slow pfet) | default |
| configs/tt_trap.toml | tt | `klu method=trap reltol=1e-4` |

The loader refuses the following, by name and before any run:
- a file that names no section (an empty file, say), so that it is never run as tt under its own name
- `PDK_ROOT` unset, or a model library that does not exist (a misspelt kit, say)
- a section that the library does not hold as a `.lib` section
- a mismatch or Monte Carlo section (`tt_mm`, `mc` and the like), because it loads random mismatch and two runs would differ
- any section other than the five plain process sections
- a file that is not valid TOML, and an unknown key
- a temperature that stands in both the fit and the unseen lists
- a fit or unseen temperature outside -40 C to 125 C, and an extrapolated temperature inside it
- fewer than four fit temperatures, because the standard errors need one degree of freedom
- a `vdd` outside 1.50 V to 1.95 V, because below 1.50 V the gate sweep, which ends at `vdd`, misses the transconductance peak of the hvt pfet at -40 C, and 1.95 V is the top of the kit's corners
- an option that the read-back cannot confirm (see below), an option given twice, and a value that ngspice would round when it prints it back (it prints six significant digits)

Only these options are accepted: `klu`, `method=gear` or `method=trap`, a number for `reltol`, `abstol`, `vntol`, `chgtol`, `trtol` and `gmin`, and a whole number for `itl1`, `itl2` and `itl4`. After the sweeps the deck runs ngspice's `option` command, and the runner compares every option of the configuration with the value that ngspice reports in force (a relative tolerance of 1e-9). A difference, a missing block or an unreadable line of it is a named error (`OptionMismatch`, `MissingOptions`, `UnparsedLine`).

Temperatures are in Celsius everywhere. Kelvin is used only inside the fit basis and the thermal voltage, through `opvert.temperature.kelvin`.

### Devices and sweep

| device | W/L for extraction (um) | W/L used in the watched cells (um) |
|---|---|---|
| sky130_fd_pr__nfet_01v8 | 5/1 | 0.42/0.15, 0.65/0.15 |
| sky130_fd_pr__pfet_01v8 | 5/1 | |
| sky130_fd_pr__nfet_01v8_lvt | 5/1 | |
| sky130_fd_pr__pfet_01v8_lvt | 5/1 | |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 | 0.42/0.15, 0.55/0.15, 0.64/0.15, 1/0.15 |
| sky130_fd_pr__special_nfet_01v8 | | 0.36/0.15 (latch only) |

The 5/1 devices are listed in `opvert.devices.sweep`. The cell geometries are not typed in. `opvert geometries` runs `signoff extract` on the cells listed in opvert/cells.toml, reads every transistor of the extracted netlists (model, W and L in microns), and writes the distinct devices with the cells that use each to opvert/cell_devices.toml, a generated file that is committed. The watch sweeps both lists, 12 devices, in one ngspice process. A netlist that is missing, holds no transistor, has a line that is not a sky130 fet or a W or L that is missing, scaled or not a number is refused by name, and the watch refuses a cell_devices.toml that no longer matches the cell list. A test extracts the six cells afresh and checks that the committed file still follows from them.

Every device is instantiated in one deck behind its own zero-volt ammeter. The n-channel devices share one gate and one drain source, and the p-channel devices take the same voltages mirrored below ground through two VCVS, so one DC sweep serves all of them. The deck loads the model library once and loops over the temperatures with `option temp`. At each temperature the gate is swept from -0.4 V (off) to VDD in 5 mV steps at |VDS| = 50 mV and again at |VDS| = VDD. The sweep starts below zero because the low-threshold pfet is already in weak inversion at VGS = 0.

The deck sets `abstol=1e-15` ahead of the configuration's options. With ngspice's default of 1 pA, the weak-inversion currents near 10 pA converged to different values in two runs of one configuration, and the SS of nfet_01v8_lvt 5/1 at -40 C moved by 4 % between them. A configuration can still override `abstol`, and the watch will then report the moves that it causes.

The runner gives each ngspice process its own start-up file in the run folder (`SPICE_USERINIT_DIR`), so a run inherits nothing from its caller. The file sets the kit's compatibility mode (`ngbehavior=hsa`, as the kit's own spinit and signoff's start-up file do), `numdgt=10` and one thread. The runner checks the log for ngspice's `Compatibility modes selected: hs a` note and stops with `StartUpMismatch` without it. Before the runner wrote this file, a bench under signoff ran with signoff's start-up file (hsa mode, ten printed digits) and the command line with none, and the P300 of VTH of pfet_01v8_hvt 0.55/0.15 at ff differed by 8 mV between the two.

The runner gives each ngspice process one thread (`OMP_NUM_THREADS=1`) and a fixed seed. It sets no time limit, and ngspice's own iteration counts (`itl1`, `itl2`) bound each DC point. Every sweep prints a marker and ngspice's `Doing analysis at TEMP` line, and the runner compares the simulated temperature with the requested Celsius value. The worst difference is the figure `temperature_error_k`.

A sweep that writes no output, an ngspice error, an unreadable output line, an output that does not cover the whole gate range and a missing oxide value are named errors (`SimulationError`, `MissingOutput`, `UnparsedLine`). They are never replaced by a default. Inside the signoff bench, a sweep that ngspice could not finish (no output written) is recorded as a failure of every parameter at that temperature, and the bench goes on.

### Extraction

The extraction follows the order of The EPFL Cryogenic MOSFET Model, section III. The curves are handled as magnitudes, and the VTH of a p-channel device is reported negative.

| parameter | method | curve |
|---|---|---|
| VTH | maximum-gm linear extrapolation, less VDS/2. The gm peak is placed by a parabola through the largest sample and its two neighbours, so the result does not step with the grid. | 50 mV |
| SS | least inverse slope dVGS/dlog10(ID), by central differences, in a window from 100 times the leakage floor (the least current of the sweep) up to VGS = VTH - 0.1 V | 50 mV |
| slope factor | SS/(UT ln 10), UT = kT/q | |
| mu0, theta | free-carrier mobility mu_free = (L/W) ID / (Qi VDS) (The EPFL Cryogenic MOSFET Model, section II.D, equation (10)), then a straight line 1/mu_free = (1 + theta (VGS - VTH)) / mu0 | 50 mV |

The mobility uses the approximation Qi = Cox (VGS - VTH). It neglects the weak-inversion charge and the VDS/2 correction of the channel charge, so it holds only well above threshold, and only points with VGS - VTH > 0.2 V are used. Cox is epsrox eps0 / toxe, with toxe and epsrox read from ngspice (`showmod`) for each device at run time.

An extraction fails for that parameter, device and temperature when its window holds fewer than three points, when the gm peak lies at or beyond an end of the sweep, or when the current does not rise by a decade over the sweep (a device that never turns on). A curve with a value that is not a finite number is refused as well. The parameters that depend on a failed VTH fail with it. The command line stops with `ExtractionFailed` after it has written its results. The signoff bench records the failure in `extraction_failures` and goes on, so every other figure is still printed.

The saturation sweep at |VDS| = VDD is simulated and checked but not yet reduced. It is kept for the saturation-current trend of the inversion prediction.

### Fit

Each parameter is fitted over the fit temperatures by least squares as

    P(T) = P300 + a1 ln(300/T) + a2 (1 - T/300)

with T in kelvin. The standard error of each coefficient is taken from the residual variance with n - 3 degrees of freedom.

The Fcryo term of The EPFL Cryogenic MOSFET Model, section V, equation (12), is left out. It switches on only far below the kit's range, so its column is zero from -40 C to 125 C and its coefficient cannot be identified there.

The two remaining basis functions are almost collinear over the kit's range. Over the default fit temperatures they correlate at 0.9974 and the basis has a condition number of 109. P300 and the fitted curve are well determined, but a1 and a2 alone can move much more than the curve does. The comparison therefore judges a1 and a2 against their standard errors (see Comparison and baseline).

The standard errors come from one least-squares routine (`fit.least_squares`), which refuses a fit with no degree of freedom and a basis of lower rank. Its standard errors are checked against a hand calculation on a straight line through three points, and the temperature fit's against the normal equations written out term by term.

### Replay and figures

The fit is evaluated at the unseen temperatures and compared with the extracted values there. The signoff bench prints these figures, each the worst over every device and unseen temperature. The limits are the locked specification's (signoff/devices.limits.toml).

| figure | meaning | unit |
|---|---|---|
| `vth_error_mv` | \|VTH fit - VTH extracted\| | mV |
| `ss_error_pct` | relative SS error | % |
| `slope_factor_error_pct` | relative slope factor error | % |
| `mu0_error_pct` | relative mu0 error | % |
| `theta_error` | \|theta fit - theta extracted\|, absolute because theta of some pfets passes near zero | 1/V |
| `extraction_failures` | extractions that found no points in their window | count |
| `temperature_error_k` | simulated against requested temperature | K |

The run `python3 -m opvert devices configs/tt.toml` on the tree of commit e31c771, with the 12 devices, gave a worst VTH replay error of 0.40 mV (special_nfet_01v8 0.36/0.15), SS 0.31 % and slope factor 0.54 % (pfet_01v8_hvt 0.42/0.15), mu0 0.90 % (nfet_01v8 5/1) and theta 0.0044 1/V (nfet_01v8 0.42/0.15), with no extraction failure and a temperature error of 0 K. It took 7.8 s of CPU. The ss, ff, sf, fs and tt_trap configurations were run once each on the same tree, with no extraction failure and every replay error within its limit (the largest was SS 1.1 % at fs).

### Extrapolated temperatures

`--extrapolate -55 150` adds temperatures outside -40 C to 125 C to the same process. Their points and the fit's values there are shown with the role `extrapolated` in summary.md and coefficients.json, and they never enter a fit, a replay or a gate.

### Results

| file | contents |
|---|---|
| coefficients.json | configuration, P300, a1, a2 and their standard errors per device and parameter, every extracted point with its role, replay errors, failures |
| summary.md | the same as tables, with the Fcryo statement and the basis conditioning, and every extraction failure under one heading |

Units are V for VTH, mV/dec for SS, cm2/Vs for mu0 and 1/V for theta.

## Comparison and baseline

A device result set is the fitted coefficients of every device and parameter of one configuration. The cell result sets, arc delays at committed measurement points, are compared by the same command and described under "Cell baseline" below. `opvert compare A B` takes each side as a configuration (a .toml file, which it runs), a stored coefficients.json of `opvert devices`, or a baseline file. It prints every quantity that moved beyond its bound, worst first, with both values, the move and the bound, then `moved = N`. It reads and checks every stored side and loads every configuration before it runs one, so a missing or garbled side is refused before the 9 s sweep. Its exit status follows diff: 0 when nothing moved, 1 when something moved, and 2 for an error, such as a side that is missing or cannot be read. A coefficients.json whose run recorded an extraction failure is refused as a side.

For every device and parameter it compares these quantities:

| quantity | bound kind | bound |
|---|---|---|
| P300 | `p300` | fixed |
| the fitted curve at -40, 27 and 125 C, recomputed from the coefficients | `curve` | fixed |
| a1, a2 | `terms` | three combined standard errors, sqrt(se_A^2 + se_B^2), and never less than the floor |

The bounds are kept in opvert/bounds.toml, one entry per parameter and kind, each with its written reason. A relative bound is taken against the mean magnitude of the two values, so the order of A and B does not change it.

| parameter | P300 and curve | floor of a1 and a2 |
|---|---|---|
| VTH | 1 mV | 3 mV |
| SS | 2 % | 3.5 mV/dec |
| slope factor | 2 % | 0.075 |
| mu0 | 2 % | 2 cm2/Vs |
| theta | 0.01 1/V | 0.03 1/V |

The fixed bounds are the replay limits, because a smaller move cannot be told from the fit's own error. A floor is the change of a1 or a2 alone that moves the curve by about its fixed bound, because neither basis function exceeds 0.327 in magnitude from -40 C to 125 C. A quantity that is present on one side only (a device or a parameter), and a fit that failed on one side (`none`), count as one move each. A fit that failed on both sides is no move.

`opvert baseline CONFIG...` runs each configuration and writes baseline/NAME/devices.txt. The first line names the command and the configuration. The conditions of the run follow as data lines (`vdd 1.8`, `fit_temperatures ...` and `unseen_temperatures ...`). Each device has a `device LABEL` line and one row per parameter with P300, a1, a2 and their three standard errors at four significant digits, or `none` for a failed fit. The last line counts what the part holds (`end 12 devices 60 rows`). A file without that line, with a count that disagrees or with any line after it is refused by name, so a file cut short is never read as devices that went missing. Curve values are recomputed, not stored. A part over 4 KB is refused, and no baseline is written from a run with an extraction failure. The committed baselines are tt and ff, 3.7 KB each. Regenerate a baseline only with this command, and name the configuration and the reason in the commit.

Two device result sets are compared only when they were measured at the same supply and the same fit and unseen temperatures. `opvert compare` refuses any other pair by name with exit status 2 (for example `were measured at 1.8 V and 1.6 V`), whichever kind each side is, and for a configuration side it does so before the sweep. The model library, the section and the option set may differ, because they are what the comparison is for.

The tests read the committed baselines back, check their size, and rerun tt and ff in ngspice to check that the files are reproduced byte for byte. `opvert compare configs/tt.toml baseline/tt/devices.txt` lists no move. `opvert compare configs/tt.toml configs/ss.toml` lists 163 moves, led by the VTH of special_nfet_01v8 0.36/0.15 (113 mV at 300 K) and of the short hvt pfets (63 mV to 95 mV). `opvert compare configs/tt.toml configs/tt_trap.toml` lists none, because reltol 1e-4 and trapezoidal integration move no coefficient of these DC sweeps beyond its bound. These three comparisons were run on the tree of commit e31c771.

## Report

`opvert report CONFIG [CONFIG] [--extrapolate CELSIUS...]` runs one or two configurations and writes build/devices/report.md with a PNG plot per device under build/devices/plots/. The report holds the Fcryo statement and the basis conditioning, the worst replay error per parameter and configuration, and per device a coefficient table, a table of every extracted point with its role and the fitted value, and the plot. Each plot has a panel per parameter with the fit points, the unseen points and the fitted curve of each configuration. With two configurations, a comparison section lists the moves of `opvert compare` (A is the first configuration), or says that no quantity moved. The old report.md and plots are removed once both configurations have been read, before the first sweep.

With `--extrapolate -55 150`, the points at -55 C and 150 C are simulated and marked `extrapolated` in every table, and in the plots they are grey, the curve continues dashed, and the region outside -40 C to 125 C is shaded and labelled. The run `python3 -m opvert report configs/tt.toml configs/ss.toml --extrapolate -55 150` on the tree of commit e31c771 took 29 s and wrote 12 plots of about 48 KB each. The plots are not committed.

## Cell watch

The cell watch writes Liberty for the six watched lpflow cells from the project's own ngspice runs, with their delays, slews, constraints, pin capacitances, internal power and leakage, at the kit's corners and on a grid of temperatures and supplies. It holds every arc's delay at a committed measurement point, and its worst-case and inversion temperatures at four supplies, against a baseline (see Inversion).

| cell | function | arcs |
|---|---|---|
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | X = A \| SLEEP | A to X and SLEEP to X, positive_unate |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | X = A & !SLEEP | A to X positive_unate, SLEEP to X negative_unate |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | X = A | A to X, positive_unate |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | Y = !A | A to Y, negative_unate |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | X = A & SLEEP_B | A to X and SLEEP_B to X, positive_unate |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | latch, Q = D while SLEEP_B is high | D to Q combinational positive_unate, SLEEP_B to Q rising_edge, setup_falling and hold_falling of D, min_pulse_width of SLEEP_B |

Run `python3 -m opvert cells CONFIG --corner NAME [--corner NAME...] [-j N]`, or `python3 -m opvert cells CONFIG --grid [-j N]` for the temperature and supply grid (see below). A corner is named as the kit names its corners (tt_025C_1v80, ss_n40C_1v76, tt_n40C_1v40), and its process must be the configuration's section, so tt corners take configs/tt.toml and ss corners configs/ss.toml. A corner outside -40 C to 125 C is refused, and so is a corner whose supply lies outside 1.20 V to 1.95 V. The kit's own corners span 1.28 V to 1.95 V, and the grid and the inversion study reach down to 1.20 V. The command writes build/lib/CORNER/CELL.lib and the frozen grid of each arc edge to build/cells/CORNER/CELL.grid.json, prints the CPU and wall time of each ngspice process, and exits with 2 and the named error of every cell and corner that failed.

Before the first ngspice process starts, the command checks every corner (its name, temperature, supply and process, and that none is named twice), every cell (that the kit holds it, that opvert/cell_ranges.toml has its entry, and that none is listed twice), the measurement points (one for every arc, inside the cell's range), and every extracted netlist (read whole, with its `.ends`, and with the kit's pins). A failure is refused by name. The old results of the named corners are then removed. Each corner's files are written into the run's own staging folder (build/cells/staging/run_PID/CORNER) and moved to build/lib/CORNER and build/cells/CORNER only when every cell's Liberty and grid record of the corner are on disk there, counted from disk. A cell that fails stops its corner at once. The failure is printed when it happens, the corner's processes that have not started are cancelled, a running ngspice that serves only failed corners is ended by its process id, and a process that also serves other corners skips the failed one. The corner is not written at all, the other corners of the run go on and are placed when complete, and the command exits with 2 at the end and prints which corners it left out.

| stage | does | module |
|---|---|---|
| netlists | `signoff extract signoff/cells.toml` writes build/extracted/CELL.spice from the kit's layout with C-only parasitics | `opvert.devices.geometries` |
| conventions | reads the kit's header and cell attributes with liberty-parser, and the area from the kit's LEF | `opvert.cells.kit` |
| arcs | every input edge that changes the output, with every side state that the function allows | `opvert.cells.arcs` |
| placement | places the slew and load index of each arc edge | `opvert.cells.grid` |
| characterisation | delay, slew, internal power, pin capacitance and leakage in one ngspice process per cell, section and supply | `opvert.cells.characterize`, deck `opvert/decks/cell_char.sp` |
| latch | the latch's arcs from a stored state, setup, hold and pulse width by bisection | `opvert.cells.latch`, `opvert.cells.bisection` |
| Liberty | one library per cell and corner | `opvert.cells.liberty` |

### Netlists and conventions

Each cell is simulated on the netlist that `signoff extract` writes from the kit's layout, the same netlist that signoff simulates with `parasitics = "c"`. The kit's schematic netlists are not used.

These attributes are read from the kit's tt_025C_1v80 Liberty and written unchanged: the units, `delay_model`, the 50 % delay thresholds, the 20 % and 80 % slew thresholds, `slew_derate_from_library`, the `ramp` driver waveform name, the pg_pin structure (KAPWR as backup_power on the kapwr cells), `related_power_pin`, `related_ground_pin`, `power_down_function`, `always_on`, `is_isolation_cell`, the isolation pin attributes, `clock` and `cell_footprint`. The area comes from the kit's LEF. No table, index or value group is read from the kit's Liberty. The reader cuts the header and the one cell group out of the 13 MB file and parses only those, and a missing attribute stops it with an error that names the attribute.

`voltage_map`, `nom_voltage`, `nom_temperature`, `nom_process` and `operating_conditions` are written from the corner itself (VPWR, KAPWR and VPB at the corner's supply, VGND and VNB at 0 V). Where the kit ships the corner, these values are checked against the kit's header, and a disagreement stops the corner. Each file has its own library name, such as `opvert_lpflow_clkbufkapwr_8_tt_025C_1v80`, because OpenSTA warns when two files share one.

### Ranges and grid placement

The input slew runs from 0.01 ns to 1.5 ns for every cell. The load runs from 0.5 fF to the largest load in opvert/cell_ranges.toml, which is where the slowest output transition of the cell reaches 1.5 ns with a 10 ps input edge at tt_025C_1v80. `python3 -m opvert loads configs/tt.toml --corner tt_025C_1v80` measures these loads.

| cell | largest load (pF) |
|---|---|
| inputiso1p_1 | 0.14 |
| isobufsrc_4 | 0.28 |
| clkbufkapwr_8 | 1.13 |
| clkinvkapwr_2 | 0.423 |
| inputiso0n_1 | 0.14 |
| inputisolatch_1 | 0.141 |

The index of each arc edge is placed at each corner before its tables are measured. A placement sweep runs 40 geometric slews at the smallest, middle and largest load, and 40 geometric loads at the smallest, middle and largest slew, for every side state. Index points are chosen from the sweep points, so that linear interpolation between neighbouring index points is within half of 5 % or 2 ps (whichever is larger) at every sweep point between them, for the delay and the slew. Points are added greedily at the worst error and then pruned while the bound still holds, so no single interior point can be dropped without breaking the bound. The two sweep points around a delay that crosses zero (isobufsrc_4 SLEEP to X fall at slow slews) are always kept. The placed index is then frozen and recorded in the grid file with the worst placement error of each axis.

### Characterisation

One ngspice process serves one cell at one section and supply. It loads the models and the netlist once and takes its commands in batches through ngspice's pipe mode, so the placement result can choose the table points without a second model load. Corners of the same supply (tt_025C_1v80 and tt_100C_1v80) share one process, with `option temp` between them. Processes run in parallel, each with one thread, and never more of them than the machine has cores, whatever `-j` asks for. The latch's processes are started first, because they take about three times as long as the others, and the command prints a numbered line as each process ends.

Each transient sets the input ramp with `alter`, sets the load, runs `tran` and writes the input and output with `wrdata`. The ramp starts at 0.1 ns and runs from rail to rail in slew / 0.6 (the slew thresholds and the derate). The options are the configuration's, with `chgtol=1e-16 trtol=0.15` and `abstol` of 1 nA per volt of supply added, and a maximum step of a twentieth of the simulated time, as signoff simulates its arcs. Every analysis reads back ngspice's simulated temperature, and after the first transient the options in force are read back and checked against the set asked for.

| figure | measured as |
|---|---|
| delay | from the input's 50 % crossing to the output's 50 % crossing, negative where the output crosses first |
| slew | the output's 20 % to 80 % time, divided by the derate |
| pin capacitance | the charge drawn from the input source over the whole transient, over the swing, at 0.1 ns slew into the smallest load; rise and fall separately, the mean over the states of the other inputs |
| leakage | the power drawn from VPWR, KAPWR and VPB at an operating point with gmin = 1e-15, in every input state, with `cell_leakage_power` the mean of the states |

An output that has not settled within 2 % of its rail is simulated again with a tail four times longer, at most three times. An output that never crosses a threshold, an ngspice error and a run that does not converge stop that cell at that corner with a named error. No value is defaulted or copied from a neighbour. Each arc edge is measured from every side state that its function allows, and at each table point the side state with the largest delay is written with its slew. A point that the placement sweep already simulated is not simulated again.

### Internal power

Each arc gets an `internal_power` group on the pin it drives, with `rise_power` and `fall_power` on exactly the index of its delay tables (input_transition_time by total_output_net_capacitance). The energy comes from the same transients as the delays, from the side state whose delay was written at each point. Input pins whose toggle can leave the output where it is get their own group, on a one-index table over the slews of the pin's delay tables, measured into the smallest load and averaged over the side states that leave the output alone. Each group is related (`related_pg_pin`) to the supply of the pin's `related_power_pin`, so the kapwr cells' output power is related to KAPWR. Energy is in pJ, the capacitive load unit times the voltage unit squared.

| term | taken as |
|---|---|
| supply energy | the integral of every power-type supply's current times the supply (VPWR, KAPWR, VPB), from the ramp start to the end of the transient |
| leakage | the supply current just before the ramp until the input's 50 % crossing, and the current at the end after it, subtracted |
| load | on an output rise, the supply times the integral of the load capacitor's current, subtracted (C V^2 on the same time points, so the time-step error cancels) |

An input rise can come out negative (gate charge pushed back into VPWR and VPB) with its fall positive by about as much. Each input group carries a `when` that names the states in which the toggle leaves the output alone (`SLEEP` for A of inputiso1p_1, `!SLEEP_B` for D of the latch, `(!D&!Q)|(D&Q)` for its SLEEP_B), so a power tool does not charge it again on a toggle whose arc group already holds the whole cell. Where several states leave the output alone, the group holds their mean.

### The isolation latch

The latch is transparent while SLEEP_B is high and stores D when SLEEP_B falls. Its Liberty holds `latch ("IQ", "IQ_N")` with `data_in : "D"` and `enable : "SLEEP_B"`, Q with `function : "IQ"`, and these groups.

| group | measured as |
|---|---|
| D to Q, combinational, positive_unate | D ramps while SLEEP_B is held high |
| SLEEP_B to Q, rising_edge, non_unate | SLEEP_B opens with D at each level and Q stored at the other; cell_rise from D high, cell_fall from D low |
| setup_falling of D against SLEEP_B | the least time from D's 50 % point to the closing edge's 50 % point at which Q still takes the new level |
| hold_falling of D against SLEEP_B | the least time from the closing edge's 50 % point to D's 50 % point at which Q keeps the stored level |
| min_pulse_width of SLEEP_B (rise_constraint) | the least width of a high pulse, between its 50 % points, that moves Q to D, the larger of the two D levels |

Before an opening edge, a D toggle while closed, and each pulse, the latch is first made transparent at 0 s, closed on the level it must store, and D is moved, with a wait of four D to Q delays (at least 0.5 ns) after each of these edges. No state is left to the operating point, which cannot tell a stored 0 from a stored 1.

Setup, hold and pulse width are found by bisection (`opvert.cells.bisection`) on a 3 by 3 index of D and SLEEP_B slews (0.01 ns, 0.1225 ns and 1.5 ns, the geometric middle of the slew range in the middle) into the smallest load. Each probe is one transient, classified by its outcome.

| probe | passes when |
|---|---|
| setup | Q ends within 10 % of the new rail, and its delay from D's 50 % point is at most 1.1 times the D to Q delay with SLEEP_B held high |
| hold | Q stays within 10 % of the stored rail for the whole run |
| pulse width | Q ends within 10 % of D's rail, and its delay from the pulse's rising 50 % point is at most 1.1 times the SLEEP_B to Q delay |

The factor 1.1 is the kit's `violation_delay_degrade_pct` of 10, read from the latch's constraint groups in the kit's Liberty (the header only defines the attribute). A Q that never moves is an outcome (lost for setup and pulse width, kept for hold), not a failed run. Only an ngspice error or a run that does not converge stops the cell.

The setup and hold window runs from -W to W, where W is half the larger input ramp plus the largest measured D to Q or SLEEP_B to Q delay at those slews. The pulse-width window starts at the enable ramp's rail-to-rail time (slew / 0.6) and is two SLEEP_B to Q delays wide. Both ends are probed first. When they agree, the window doubles away from them, up to four times, and then the cell stops with `LimitOutsideWindow`. The window is then bisected to 1 ps, so its step count follows from its width, and the least passing value is written. A pulse-width floor that already passes is written as it is, because no narrower pulse reaches the rail.

Leakage is given in the six states of the kit's form, with Q in the `when` (for example `D&!SLEEP_B&!Q`). Each state is set by the same preamble, held for 1 s at gmin = 1e-15, and read at 0.1 s and at 1 s, because the nodes between off transistors charge through picoamperes for tens of milliseconds. A state whose power moved by more than 1 % between the two stops the cell with `LeakageNotSettled`. With a hold of 0.1 s read at 10 ms, the grid build at commit b106f20 stopped the latch at tt_025C_1v40 in state `!D&!SLEEP_B&!Q` (0.3170 pW at 10 ms, 0.3205 pW at 0.1 s), and the longer hold reads 0.3208 pW at 1 s with every state within 1 %.

The build prints the CPU time of each process beside its benchmark, 120 s a corner for the latch and 40 s for a combinational cell. In the CI run of commit dea761e on two cores the latch took 120.4 s to 137.4 s a corner (about 1510 transients, of which about 480 open the latch after its preamble and 500 to 570 are constraint probes). In the CI run of commit b086037 on two cores it took 85.0 s to 88.5 s, and every combinational cell kept within its benchmark. The figure moves with the machine's load by more than the margin, so the latch's benchmark stays on signoff/pending as a miss under load.

### Yosys mapping

`python3 -m opvert map --corner NAME [--corner NAME...]` maps a small isolation wrapper (opvert/yosys/wrapper.v: one output clamped high and one low under `sleep`, a latch transparent while `sleep_b` is high, and an inverted clock) onto the cells written at each corner, with no kit library. The Yosys scripts are opvert/yosys/map.ys and opvert/yosys/prove.ys.

ABC refuses a Liberty file of one cell class, so the step merges the corner's per-cell files under one header in its run folder, build/map/CORNER/, and never under build/lib. `dfflibmap` maps the latch and `abc -liberty` the logic. Every cell of the mapped netlist must be a written cell. The mapped netlist is then proved equivalent to the wrapper with the written per-cell files read as cell models, with `async2sync`, `equiv_make`, `equiv_simple -seq 2`, `equiv_induct -seq 2` and `equiv_status -assert`. An unproven or undecided proof fails.

The wrapper is built from the cells written at that corner. The logic part needs the inverter (clkinvkapwr_2), the buffer (clkbufkapwr_8, without which ABC stops) and one two-input cell, and the latch part needs inputisolatch_1. A part whose cells are missing is left out and listed, and every cell of the six not written there is listed against the mapping, so a left-out cell does not fail it. The command writes build/map/CORNER/report.txt and exits with 2 when any corner was not mapped and proved. CI maps the four corners of the CI sample. Yosys runs with `TERM=xterm` whatever the caller's terminal, because with TERM unset or `dumb` (as in a CI run without a terminal) its abc step stalled until the 120 s time-out on this machine.

Note that ABC may connect a symmetric function's inputs to either pin. At every corner of the CI sample it puts the wrapper's `a` on inputiso1p_1's SLEEP and `sleep` on A. The proof holds, but the isolation enable is then not on the enable pin, and no check looks at pin roles.

### Tests against ngspice

tests/test_cells_ngspice.py characterises clkinvkapwr_2 at tt_025C_1v80, writes its Liberty and reads it back. A fresh ngspice process then runs a hand-written deck (tests/cases/direct_check.sp) with ngspice's own `meas` at four points of each output edge, off the grid in both axes and in the last interval of each axis. Every interpolated delay and slew is within 5 % or 2 ps of it. The same deck integrates the input current of a rising edge with `meas integ` (the rise capacitance agrees within 5 %), and prints the supply currents with the input high, from which the test works out the leakage power by hand (within 1 %). Two more transients at the committed largest load with a 10 ps edge check that the slower output transition is 1.5 ns within 2 %.

tests/test_power.py compares four internal energies of clkbufkapwr_8 at tt_025C_1v80 (rise and fall, at 0.2 ns and 0.01 pF and at 1.5 ns and 1.13 pF) with a hand-written deck (tests/cases/power_check.sp) that integrates the supply and load currents with `meas integ`, within 3 %. The rise and fall energies differ by about 22 %, so a swapped edge fails. tests/test_latch_ngspice.py finds the latch's setup time for D rise and D fall at 0.1225 ns slews at tt_025C_1v80 by the product's search and by a separate deck (tests/cases/latch_setup_sweep.sp) that moves the data edge in 1 ps steps, and holds the two within 2 ps.

### Measurement points

Every arc has one committed measurement point, an input slew in ns and an output load in pF, in opvert/measurement_points.toml beside the cell list. Each point has its written reason. The cell baseline reads its delays there, and every inversion sweep will run there. A point never follows the placed index, because the index moves when the models move, and a delay read at "the middle grid point" after a model update could be read at another load, where a real slowdown can cancel against a lighter load.

| cell | arcs | slew (ns) | load (pF) |
|---|---|---|---|
| inputiso1p_1 | A to X, SLEEP to X | 0.15 | 0.01 |
| isobufsrc_4 | A to X, SLEEP to X | 0.15 | 0.04 |
| clkbufkapwr_8 | A to X | 0.15 | 0.08 |
| clkinvkapwr_2 | A to Y | 0.15 | 0.02 |
| inputiso0n_1 | A to X, SLEEP_B to X | 0.15 | 0.01 |
| inputisolatch_1 | D to Q, SLEEP_B to Q | 0.15 | 0.01 |

The slew lies near the geometric middle of the 0.01 ns to 1.5 ns range, and each load is about four gate inputs per unit of drive strength. At each point, each arc edge is measured from every side state that its function allows, and the largest delay is kept, as in the tables. The file is checked before any simulation: every arc of every cell must have exactly one point inside the cell's slew and load range, and a point that names an unknown cell or arc is refused by name. `opvert cells` also measures every arc edge at its point at each corner, and writes the delays to the corner's grid file (build/cells/CORNER/CELL.grid.json, under `points`).

### Temperature and supply grid

`python3 -m opvert cells configs/tt.toml --grid` builds the 24 corners of the grid of the configuration's section, from -40 C to 125 C (-40, 0, 25, 60, 100 and 125 C) at 1.40, 1.60, 1.80 and 1.95 V, named as the kit names its corners (tt_n40C_1v40 to tt_125C_1v95). The kit ships tables only at tt_025C_1v80 and tt_100C_1v80 of these. Each arc's index is placed per corner as at the kit corners, and one Liberty file is written per cell and corner. The build runs one ngspice process per cell and supply (24 processes), each looping over its supply's six temperatures, and prints a line per process and the total CPU and wall time at the end.

The grid build at commit b106f20 on 8 cores took 1065.4 s of wall time and 6974.3 s of CPU. Its four latch processes ran for 814 s to 902 s each (about 140 s a corner), so they set the wall time, which misses the 10-minute target and stands on signoff/pending as `opvert:budget:grid_wall`. The combinational processes took 65 s (clkinvkapwr_2) to 374 s (isobufsrc_4). That build stopped the latch at tt_025C_1v40 with `LeakageNotSettled`, which led to the longer leakage hold described under "The isolation latch", and tt_025C_1v40 was built again with `--corner tt_025C_1v40` at the code of commit ccfe288. `signoff run signoff/grid.toml` on the 24 corners, at commit 14d18f0 on 6 cores in 713 s, passed liberty (528 of 528 items), logic (144 of 144), arcs (3126 of 3126), reference (the two kit corners) and the cell baseline bench, and ended SIGNOFF OPEN. Only the rows of the report_dcalc check and the timed path failed, for want of their benches, and they stand on signoff/pending. No cell or corner of the grid is left out. The report's median errors over the delays and slews, 5.10 % at tt_025C_1v80 and 4.83 % at tt_100C_1v80, agree with signoff's own figures of that run (5.095 % and 4.830 %).

signoff/grid.toml judges the whole grid with the locked cells specification. It is too long for CI, so CI keeps the four corners of signoff/cells.toml, and you run `signoff run signoff/grid.toml` while you work, after the grid build. `python3 -m opvert grid-report configs/tt.toml --build-run TEXT --signoff-run TEXT` then writes build/cells/grid_report.md. It holds, per cell, arc and output edge, a table of the delay at the measurement point over the grid's temperatures and supplies, and, at the two kit corners, the median error against the kit's tables per table class from signoff's reference comparison (models/reference.CORNER.csv of signoff's report folder). A missing or garbled grid file or comparison, or two corners that measured one arc at different points, stops the report with a named error and leaves no report behind. The report of the run above is committed as doc/grid_report.md.

### Cell baseline

baseline/tt/cells.txt and baseline/ff/cells.txt hold, for each configuration, every arc edge's delay at its measurement point at -40, 25 and 125 C at the configuration's supply (1.8 V), in ps at four significant digits, with the measurement points themselves, and its worst-case and inversion temperatures at the four grid supplies. `python3 -m opvert baseline --cells configs/tt.toml configs/ff.toml` writes them, from the inversion sweep of each configuration (one ngspice process per cell, sweeping 1.40, 1.60, 1.80 and 1.95 V in turn, and the three baseline temperatures are among the sweep's). Its supply, temperatures and inversion supplies are data lines (`vdd 1.8`, `temperatures -40 25 125`, `supplies 1.4 1.6 1.8 1.95`), and its last line counts its cells, points, delay rows and turns rows (`end 6 cells 10 points 20 delays 20 turns`), checked as in the device part. Every delay row must have its turns row. A part over 4 KB is refused. Each file is about 2.7 KB, beside its configuration's 3.7 KB device part.

A turns row holds one token per supply, `WORST,INVERSION`. WORST is the worst-case temperature at four significant digits, or `u` when it is not resolved. INVERSION is `none-` (slower cold), `none+` (slower hot), `flat`, or the turns in increasing temperature joined by `/`, each `p` (peak) or `t` (trough) and its temperature (`-40,t93.41` is a trough at 93.41 C with the worst case at -40 C).

`opvert compare` takes a cell baseline file as a side, and runs a configuration side at the measurement points when the other side is a cell baseline (or, for two configurations, with `--cells`). Each delay is compared against the bound kind `arc_delay` of opvert/bounds.toml, 1 % of the mean magnitude of the two delays and never less than 0.5 ps. Each worst-case and turn temperature is compared against `turn_temperature`, 10 K (two sweep steps), and a change of kind counts as a move whatever the bound: a resolved worst case against `u`, `none` against `flat` or a turn, `none-` against `none+`, and a peak against a trough. An arc edge present on one side only counts as a move. Two result sets measured at different points, supplies, temperatures or inversion supplies are refused by name, with exit status 2, and not compared. A stored cell baseline at other inversion supplies than the four grid supplies is refused before a configuration side is run.

The cell baseline bench (`python3 -m opvert bench cell-baseline`) measures tt and ff afresh at the stored points, temperatures and inversion supplies and prints `moved = N`, the figure of the locked row `baseline_moved` of signoff/cells.toml, with a line per move and its CPU time against its 5-minute budget. No corner bears on it, so signoff/cells.toml marks it `no_corners` with its reason, and the locked row is judged at tt_025C_1v80 alone, so signoff runs the bench once. In the CI run of commit e94c8fa on two cores that run took 464.6 s of CPU and printed `moved = 0`, over the 5-minute budget (`opvert:budget:cell_baseline_cpu` on signoff/pending).

On the tree of commit 5606c60, `opvert compare configs/tt.toml baseline/tt/cells.txt` listed no move in 17 s on 8 cores. `opvert compare configs/tt.toml configs/tt_trap.toml --cells` listed none either, because trapezoidal integration and reltol 1e-4 move no delay at these points by 1 %. `opvert compare configs/tt.toml configs/ff.toml --cells` listed all 60 delays, led by isobufsrc_4 A to X fall at 125 C (226.6 ps against 209.7 ps).

### Sign-off of the Liberty

signoff/cells.toml judges the six cells at the corners of the CI sample with the locked signoff/cells.limits.toml and `parasitics = "c"`. Its [[rebuilt]] entry holds the committed sample liberty/tt_025C_1v80/*.lib equal to a fresh build. signoff/kit_corners.toml judges the other 13 kit corners the same way while you work, and holds tt_025C_1v80 as well, the one corner at which the locked row `baseline_moved` is judged. It is not run in CI.

The medians below come from signoff's reference check on Liberty built at commit f07330f (the CI corners by `signoff run signoff/cells.toml`, the others by the same check with every kit corner's lib in place). signoff pairs each entry of the written delay and slew tables that lies inside the kit's index range with the kit's table interpolated there, so the median weighs each table by its own placed index and is not the median taken at the kit's own entries. "CI" marks the corners that signoff/cells.toml judges on every CI run.

| corner | median error against the kit's tables | written |
|---|---|---|
| tt_025C_1v80 | 5.22 % | yes, CI |
| tt_100C_1v80 | 5.00 % | yes, CI |
| ss_n40C_1v76 | 8.93 % | yes, CI |
| tt_n40C_1v40 | not shipped by the kit | yes, CI |
| ss_n40C_1v60 | 9.66 % | yes |
| ss_n40C_1v44 | 10.97 % | no |
| ss_n40C_1v40 | 13.12 % | no |
| ss_n40C_1v35 | 13.53 % | no |
| ss_n40C_1v28 | 13.41 % | no |
| ss_100C_1v60 | 11.75 % | no |
| ss_100C_1v40 | 12.93 % | no |
| ff_n40C_1v95 | 10.63 % | no |
| ff_n40C_1v76 | 9.96 % | yes |
| ff_n40C_1v65 | 9.61 % | yes |
| ff_n40C_1v56 | 9.44 % | yes |
| ff_100C_1v95 | 12.15 % | no |
| ff_100C_1v65 | 12.30 % | no |

A corner whose median misses 10 % is still characterised, and its arcs agree with ngspice. It is left out of the written library (its `lib` is dropped from signoff/kit_corners.toml) and stands on signoff/pending as `opvert:liberty:CORNER/present` with its median. signoff names inputiso1p_1 as the cell furthest from the kit's tables at every ff corner (21 % to 24 % over its own entries), and isobufsrc_4, clkbufkapwr_8 or inputiso0n_1 at the ss corners. signoff's arcs check passed every table of all 13 corners against fresh ngspice runs on the same build, so the disagreement lies between the kit's tables and the kit's own models.

The latch is written at every corner where the five combinational cells are written, except the three written ff corners. There its delays and slews lie 16.5 % to 18.8 % from the kit's tables at the median, which takes each corner's median over 10 % (11.05 % to 11.25 %, against 9.44 % to 9.96 % without it), by signoff's reference check on Liberty built at commit 6f88f48 with the latch in place. Its 30 items of signoff's arcs check at each of these corners passed on the same build. The entry `[[liberty.left_out]]` in opvert/cells.toml leaves it out of those corners' written libraries with that reason. `opvert cells` still characterises it there and writes its Liberty to build/cells/CORNER/left_out/, and each corner stands on signoff/pending as `kit_corners:liberty:sky130_fd_sc_hd__lpflow_inputisolatch_1/CORNER/present`. At ss_n40C_1v60 the latch's own median is 6.36 %.

signoff does not judge constraints against the kit's tables, whose definitions vary. Its reference check notes that the written setup, hold and pulse widths lie 21 % to 38 % from the kit's at the median over the written corners. Each setup, hold and pulse width is instead simulated by signoff's arcs check at one grid point, where the cell must work at the written value and be disturbed 30 % short of it. It passed at the five corners where the latch is written and at the three ff corners where it is left out.

## Inversion

The inversion study tells you, per arc edge and supply, at which temperature an arc is slowest and where its delay stops falling with temperature and starts rising (or the reverse). It measures this with direct ngspice sweeps and predicts it from the fitted device parameters, and it prints where the two disagree. Run `python3 -m opvert inversion CONFIG [--supply VOLTS...] [--extrapolate CELSIUS...] [-j N]`. By default it sweeps the four grid supplies (1.40, 1.60, 1.80 and 1.95 V), and it writes build/inversion/NAME/report.md (the comparison, and the delay against temperature at three supplies with the prediction beside it), summary.md (one row per arc edge and a column per supply), comparison.txt and inversion.json. The old results are removed first, and the new ones are written in the folder's staging/ and put in place only when complete, the report last, so a failed run leaves no report that reads as a good one.

### Direct sweep

Every arc edge of the six cells is measured at its committed measurement point every 5 K from -40 C to 125 C (34 temperatures), from its slowest side state, as the baseline measures it. One ngspice process per cell loads the models once and sweeps every supply in turn. Before a supply is swept, every power pin's source and the absolute current tolerance are moved to it with `alter` and `option`, and each source is printed back and checked, so a supply that ngspice did not take stops the cell by name. tests/test_inversion_ngspice.py holds clkinvkapwr_2 in a session opened at 1.20 V and moved to 1.40 V against a second simulation of a deck written at 1.40 V, equal within 1e-5. In the grid run at commit d6e0469, the study's delays at 1.40 V and 25 C, 1.60 V and 100 C, 1.80 V and 125 C and 1.95 V and -40 C (80 arc edges, every supply reached by `alter` from 1.20 V) lay within 1e-7 of the point delays that the grid's own processes, each on a deck written at its supply, wrote to build/cells/CORNER/CELL.grid.json. A temperature outside -40 C to 125 C is simulated only when you name it with `--extrapolate`, is listed in the report's tables as extrapolated, and enters no detection, prediction or gate.

### Detector

The detector reports two results for each arc edge and supply.

| result | definition |
|---|---|
| worst-case temperature | the temperature of the largest delay, refined by the vertex of the parabola through it and its two neighbours where it lies inside the range, and resolved when every sample within the threshold of it lies in one run around it |
| inversion temperatures | every accepted sign change of dDelay/dT, each a peak or a trough, refined by the same parabola, or `none` with the sign of the slope (`none-` where the arc is slower cold, `none+` where it is slower hot) |

The threshold is five times the detector's own repeatability. At -40, 45 and 125 C every arc edge is measured again at reltol = 1e-5 with a step cap of 2 ps, and the repeatability is the largest difference from the sweep at those three temperatures. A turn is accepted only where the delay on both sides differs from it by at least the threshold. A turn that misses is dropped, and the arc keeps its overall slope (the sign of the last delay minus the first). An arc is `flat` only when its whole span over the range lies below the threshold, and it then carries a bound on |dDelay/dT| (the threshold over the 165 K range) and an unresolved worst-case temperature. The tight reruns start with a quarter of the usual settling tail, because under the step cap the flat tail costs most of the run, and an output that has not settled is run again with a four times longer tail.

### Prediction

Each arc's stages are read from the extracted netlist. One transient at 25 C, at the measurement point and from the slowest side state, saves every internal net, and the half-supply crossing of each net that changes side is read. From the output back to the switching input, each net's conducting paths are the channel paths to the rail of its edge (n devices to ground for a falling net, p devices to the power pin for a rising one) whose devices conduct once the arc has switched, judged by their gates' crossings (a gate that never crossed may hold either level, so its device counts as conducting). The net's trigger is the gate net of those paths that crossed last before it, and its drivers are the devices of the shortest such path that holds a device gated by the trigger. The latch's SLEEP_B to Q fall arc, for example, reaches a_476_47 through X2 and X0 and not through the keeper pfets, whose gate has risen. Each stage is weighted by its share of the arc delay between the crossings, and a stage that crosses before its trigger (a first stage during the input ramp) has no share.

Each driver's current is IDsat(T) proportional to mu_free(T) (VDD - |VTH(T)|)^2 with mu_free = mu0 / (1 + theta (VDD - |VTH|)), from the VTH, mu0 and theta that the device watch of the same run fits for that device and geometry, in the form of The EPFL Cryogenic MOSFET Model, section V, equation (12). The relation is the paper's estimate of the saturation-current trend (section II.D, equation (11)), with VGS at the supply. A stage's resistance is the sum of 1/IDsat over its series drivers, and the predicted delay is the 25 C delay times the weighted sum of each stage's resistance relative to 25 C. The detector is applied to the predicted curve at the measured threshold, so both sides resolve turns alike.

The square-law relation overstates how much the saturation current moves with temperature. tests/test_inversion_predict.py holds the predicted IDsat(-40 C)/IDsat(125 C) at 1.8 V against ngspice's own saturation current of the same device: 1.416 against 1.265 for nfet_01v8 0.65/0.15 and 0.708 against 0.816 for pfet_01v8_hvt 1/0.15. Its 17 % tolerance lies between those misses and the nearest case with the sign of a1 or a2 of VTH, mu0 or theta negated (20.9 %).

### Comparison

Each arc edge and supply is listed with both results. A case disagrees where a turn temperature differs by more than 20 K, where one side finds a sign change and the other does not, where the turn sequences differ, where both report `none` with opposite slopes, or where one side is `flat` and the other has a slope. The agreement share is a reported figure and gates nothing. An arc whose stages cannot be read is listed as not predicted, with its reason.

### Study over the supply range

`python3 -m opvert cells CONFIG --grid` runs the same study at 16 supplies from 1.20 V to 1.95 V in 0.05 V steps after the grid's Liberty (`--extrapolate` applies to it too), and writes build/inversion/NAME_grid/. It is too long for CI.

### Results

These are the results of the runs named.

| run | cases | prediction agrees | measured shape |
|---|---|---|---|
| `opvert inversion configs/tt.toml` in the CI run of commit 5607a78 (two cores) | 80 | 69 (86.2 %) | every arc edge keeps one slope at the four grid supplies, slower cold but for clkinvkapwr_2 A to Y fall and isobufsrc_4 SLEEP to X fall (slower hot at every supply) and the latch's D to Q rise and SLEEP_B to Q rise at 1.95 V |
| `opvert cells configs/tt.toml --grid` at commit d6e0469 (8 cores), 16 supplies | 320 | 295 (92.2 %) | 283 slower cold, 36 slower hot, one trough (the latch's SLEEP_B to Q rise at 1.85 V, 34.97 C, its worst case not resolved) |
| `opvert inversion configs/ff.toml --extrapolate -55 --extrapolate 150` at commit d6e0469 (8 cores) | 80 | 54 (67.5 %) | 17 troughs at 1.60 V to 1.95 V beside monotonic arcs |

The committed doc/inversion_study_tt.md is the summary of the 16-supply run above, as `opvert cells` wrote it. The thresholds of that run lie between 0.027 ps and 6.1 ps (median 0.55 ps). They keep the sub-picosecond turns that the plan's grid study saw at tt (clkbufkapwr_8 A to X rise at 1.95 V, the latch's D to Q and SLEEP_B to Q rise at 1.80 V) unresolved, so those arcs keep their overall slope. At ff most disagreements are troughs that the sweep resolves and the prediction does not see, because the square-law relation at VGS equal to the supply overstates how the nfet current falls with temperature at high supply. The grid run took 985 s of wall time on 8 cores, 676 s of it the grid's Liberty. Its inversion processes took 27 s (clkinvkapwr_2) to 138 s (isobufsrc_4) of CPU each, and the latch's 295 s.

## Timing checks

The dcalc bench proves in OpenSTA that the written Liberty gives the delays and slews that ngspice gives at points that the characterisation never simulated. For every arc edge of every written cell of a corner, it draws three points from the edge's written index, asks OpenSTA's `report_dcalc` for the delay and slew there, and runs the cell at the same points in ngspice. signoff runs it at each corner of signoff/cells.toml as the bench `dcalc` (`python3 -m opvert bench dcalc --seed 417`), and the locked rows `dcalc_unseen` and `dcalc_coverage` judge its figures. You can run it on built corners with `python3 -m opvert dcalc CORNER... --seed 417 [-j N]`, which reads every named corner's libraries and draws all its points before the first run, and writes build/dcalc/CORNER/.

| figure | meaning |
|---|---|
| `misses` | delay and slew values that differ from ngspice by more than 5 % or 2 ps, whichever is larger (the bound is taken of the ngspice value), so a point whose delay and slew both miss counts twice |
| `unchecked_arcs` | arcs with an edge that fewer than three points ran and compared on |
| `worst_pct` | the largest error in %, whether or not it misses |

### Points

The points are drawn after the index is placed and written, from the index of the edge's delay table (its transition table must have the same index, or the bench stops by name). The random stream is seeded from the bench's seed and the index values alone, so no cell name, order, commit or error seen moves a point, and a miss never steers the grid (design review finding O5). Each point lies inside an interval on both axes, at least a tenth of the interval away from either grid line.

| point | slew interval | load interval |
|---|---|---|
| `last` | the last | the last |
| `first_slew` | the first | drawn |
| `any` | drawn | drawn |

An index of two values (one interval) still gives three distinct points, and an index of one value is refused by name.

### OpenSTA

sta/dcalc.tcl reads every Liberty file of the corner, links a one-cell module whose ports are named as the cell's pins, and for each point runs `set_input_transition`, `set_load` and `report_dcalc -from u1/PIN -to u1/OUT -digits 6`. The output is read line by line, and a line of any other form (a warning, a `Check =` line) stops the bench by name, as does an edge with no `Delay =` or `Slew =` line. The voltage and temperature that OpenSTA prints for each edge must be the corner's.

### ngspice reference

The reference deck (opvert/decks/dcalc_reference.sp) is written by the bench itself and shares no measurement code with the characteriser. It holds one copy of the cell for each point and side state, each with its own input sources and load, in one transient per cell and corner, so one ngspice process loads the models once. The deck takes the configuration's model section and option set, `.temp` at the corner's temperature, every pg pin at its `voltage_map` level (which must be 0 or the corner's supply), and a straight input ramp whose slew between the library's slew thresholds is the point's slew. ngspice's own `meas` statements take the delay between the library's input and output thresholds and the slew between its slew thresholds. The step is capped at 2 ps, because a reference that steps over a fast output edge after a slow input ramp reads too much slew. The simulated temperature is read back from the log, and a failed `meas` stops the cell by name.

A combinational arc is run under every side state that lets the related pin move the output on that edge (or those that its `when` allows), and the slowest one is compared, as the characteriser writes it. The latch's D to Q arc runs with SLEEP_B held high. Its SLEEP_B to Q arc first stores the opposite state (SLEEP_B falls with D at the old level, then D moves) and then opens the latch with the point's ramp on SLEEP_B. The deck was checked against the closed form of a ramp into an RC stage (tests/test_dcalc_reference.py), within 1 % on the 50 % delay and the 20 % to 80 % slew of both edges.

The latch's setup and hold are not checked at unseen points, because `report_dcalc` prints them as checks and the reference would need a bisection at each point (`opvert:sta:dcalc_constraints` on signoff/pending).

### Timing report

`python3 -m opvert timing-report --corner CORNER...` reads signoff's report folder (build/signoff/cells by default) and writes build/timing/report.md with one PNG per source and corner. It shows the signed error (the model less its reference) of every written model, per arc class, from three sources.

| source | model | reference | a miss |
|---|---|---|---|
| the kit's tables (models/reference.CORNER.csv) | own_ps | kit_ps | a delay or slew entry more than 10 % from the kit's (the reference limit of the specification, which signoff applies to the median) |
| signoff's direct runs (the arcs items of report.json) | table_ps | ngspice_ps | an item that signoff failed |
| the dcalc bench (spec/dcalc/CORNER/dcalc_points.csv) | the Liberty value | the ngspice value | a value that the bench counted as a miss |

Each histogram is in % and in ps, so a bias (the kit's slower rise tables at ff, say) shows as a shifted peak. The latch's constraints enter the kit's histograms but are not listed as misses, because the kit defines them differently. Every miss is listed by name with both values, and the command prints the number of misses of each source and every miss of the direct runs and the dcalc bench. A corner whose source file is missing or unreadable stops the report by name. CI runs the report after `signoff run signoff/cells.toml`.

### Results

These are the results of the runs named, with the seed 417.

| run | corners | misses | unchecked arcs | worst error | CPU a corner |
|---|---|---|---|---|---|
| `signoff run signoff/cells.toml` in the CI run of commit 4ceafdb (two cores) | the four of the CI sample | 0 | 0 | 2.22 % to 2.72 % | 72.2 s to 89.6 s, of which the five combinational cells 60.6 s to 73.8 s |
| `signoff sim signoff/grid.toml dcalc` at commit d67d1f6, on the grid Liberty of commit d6e0469 (8 cores) | 24 | 0 | 0 | 2.22 % to 3.43 % | 62.1 s to 84.1 s, of which the five combinational cells 50.9 s to 68.3 s |
| `signoff sim signoff/kit_corners.toml dcalc` at commit becb001, on Liberty built at that code (8 cores) | the four written kit corners | 0 | 0 | 2.64 % to 3.73 % | 70.3 s to 90.9 s |

Every corner gives 60 points (20 arc edges, with the latch) or 48 (the three ff corners, where the latch is left out). The timing report of that CI run found no miss among signoff's 320 direct runs of delays and slews and the bench's 240 points, and listed 777 of the kit's 3,360 delay and slew entries at tt_025C_1v80, tt_100C_1v80 and ss_n40C_1v76 as more than 10 % from the kit's, while the medians lay within the limit. At the nine kit corners that are left out of the written library, the bench finds no library and stops by name, so the rows `dcalc_unseen` and `dcalc_coverage` of signoff/kit_corners.toml stand on signoff/pending. The grid rows stand there too until `signoff run signoff/grid.toml` judges them.

## Sign-off

signoff/devices.toml configures `signoff run` for the device watch. It includes the locked signoff/devices.limits.toml and has the tt and ff corners (the corners its faults need) and two benches. Each bench loads configs/CORNER.toml and checks that its section is the corner's process and that signoff's model header includes the corner files of that section, and each writes its results and a line per device to its own folder under build/signoff/devices/.

| bench | command | runs with | prints |
|---|---|---|---|
| `replay` | `python3 -m opvert bench replay` | signoff's model header in place of the configuration's `.lib` line | the replay figures, `extraction_failures`, `temperature_error_k` |
| `baseline` | `python3 -m opvert bench baseline` | the configuration's own `.lib` line and options, as `opvert baseline` ran it | a line per move, then `moved = N` against baseline/CORNER/devices.txt |

The locked row `baseline_moved` holds `moved` to zero at both corners.

| planted fault | patch | caught by |
|---|---|---|
| temperature passed in kelvin where ngspice expects Celsius | tests/faults/kelvin_temperature.patch | `temperature_readback` (273.15 K) |
| temperature passed in kelvin (second entry) | tests/faults/kelvin_temperature.patch | `baseline_moved` (every fit fails, 60 moves at tt) |
| a1 and a2 exchanged in the fit evaluation | tests/faults/swapped_fit_terms.patch | `vth_replay` |
| the ss section loaded where ff was asked | tests/faults/ss_for_ff.patch | `baseline_moved` (193 moves at ff) |

Under the kelvin fault, the models fail to converge at the temperatures that ngspice is given (233 C and above), and every sweep fails. The bench records each failed sweep as an extraction failure and still prints the read-back temperature, so the fault is caught on a value and not by a crash.

signoff/cells.toml and signoff/kit_corners.toml judge the cell watch (see Sign-off of the Liberty) with the locked signoff/cells.limits.toml. The row `baseline_moved` is fed by the cell baseline bench at tt_025C_1v80, and the rows `dcalc_unseen` and `dcalc_coverage` by the dcalc bench (see Timing checks) at each corner. The row `timed_path` has no bench yet, so it stands on signoff/pending as `cells:spec:timed_path` and `kit_corners:spec:timed_path`, and both runs end `SIGNOFF OPEN`.

| planted fault | patch | caught by |
|---|---|---|
| the inversion detector takes the temperature of the smallest delay as the worst case | tests/faults/inversion_minimum.patch | `baseline_moved` (the worst-case temperature of every monotonic arc edge moves from one end of the range to the other) |
