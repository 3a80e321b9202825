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

These are the results of the runs named.

| run | cases | prediction agrees | measured shape |
|---|---|---|---|
| `opvert inversion configs/tt.toml` in the CI run of commit 5607a78 (two cores) | 80 | 69 (86.2 %) | every arc edge keeps one slope at the four grid supplies, slower cold but for clkinvkapwr_2 A to Y fall and isobufsrc_4 SLEEP to X fall (slower hot at every supply) and the latch's D to Q rise and SLEEP_B to Q rise at 1.95 V |
| `opvert cells configs/tt.toml --grid` at commit d6e0469 (8 cores), 16 supplies | 320 | 295 (92.2 %) | 283 slower cold, 36 slower hot, one trough (the latch's SLEEP_B to Q rise at 1.85 V, 34.97 C, its worst case not resolved) |
| `opvert inversion configs/ff.toml --extrapolate -55 --extrapolate 150` at commit d6e0469 (8 cores) | 80 | 54 (67.5 %) | 17 troughs at 1.60 V to 1.95 V beside monotonic arcs |

The committed doc/inversion_study_tt.md is the summary of the 16-supply run above, as `opvert cells` wrote it. The thresholds of that run lie between 0.027 ps and 6.1 ps (median 0.55 ps). They keep the sub-picosecond turns that the plan's grid study saw at tt (clkbufkapwr_8 A to X rise at 1.95 V, the latch's D to Q and SLEEP_B to Q rise at 1.80 V) unresolved, so those arcs keep their overall slope. At ff most disagreements are troughs that the sweep resolves and the prediction does not see, because the square-law relation at VGS equal to the supply overstates how the nfet current falls with temperature at high supply. The grid run took 985 s of wall time on 8 cores, 676 s of it the grid's Liberty. Its inversion processes took 27 s (clkinvkapwr_2) to 138 s (isobufsrc_4) of CPU each, and the latch's 295 s.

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

signoff/cells.toml and signoff/kit_corners.toml judge the cell watch (see Sign-off of the Liberty) with the locked signoff/cells.limits.toml. The row `baseline_moved` is fed by the cell baseline bench. The rows `dcalc_unseen`, `dcalc_coverage` and `timed_path` have no bench yet, so they stand on signoff/pending as `cells:spec:ROW` and `kit_corners:spec:ROW`, and both runs end `SIGNOFF OPEN`.

| planted fault | patch | caught by |
|---|---|---|
| the inversion detector takes the temperature of the smallest delay as the worst case | tests/faults/inversion_minimum.patch | `baseline_moved` (the worst-case temperature of every monotonic arc edge moves from one end of the range to the other) |
