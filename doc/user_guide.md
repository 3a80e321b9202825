# Opvert user guide

Opvert watches how the temperature behaviour of the sky130 devices and low-power cells moves when the model library, the corner section or the ngspice options change. Release 0.1, the device watch, is built. It sweeps the kit's transistors, extracts their parameters at each temperature, fits each parameter over temperature and replays the fit at temperatures that the fit did not use.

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

Run it with `python3 -m opvert devices configs/tt.toml`. The results go to build/devices/tt/, and the run folder with the deck, the ngspice output and the `wrdata` files goes to build/devices/tt/run/. The command prints the worst replay error of each parameter and its own CPU time, user and child processes together, against a benchmark of 30 s.

### Configuration

A configuration is a TOML file. A key that is left out takes its default.

| key | default | meaning |
|---|---|---|
| `models` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | model library |
| `section` | `tt` | `.lib` section, one of `tt`, `ss`, `ff`, `sf`, `fs` |
| `options` | `klu method=gear reltol=1e-3` | ngspice options under test |
| `vdd` | 1.8 | supply (V), the drain bias of the saturation sweep and the top of the gate sweep |
| `fit_temperatures` | -40, -15, 0, 25, 55, 85, 100, 125 | temperatures of the fit (C) |
| `unseen_temperatures` | -30, 10, 40, 70, 110 | temperatures of the replay (C) |
| `extrapolated_temperatures` | none | temperatures outside -40 C to 125 C to simulate and show |

The loader refuses the following, by name and before any run:
- `PDK_ROOT` unset, or a model library that does not exist (a misspelt kit, say)
- a section that the library does not hold as a `.lib` section
- a mismatch or Monte Carlo section (`tt_mm`, `mc` and the like), because it loads random mismatch and two runs would differ
- any section other than the five plain process sections
- a file that is not valid TOML, and an unknown key
- a temperature that stands in both the fit and the unseen lists
- a fit or unseen temperature outside -40 C to 125 C, and an extrapolated temperature inside it
- fewer than four fit temperatures, because the standard errors need one degree of freedom

Temperatures are in Celsius everywhere. Kelvin is used only inside the fit basis and the thermal voltage, through `opvert.temperature.kelvin`.

### Devices and sweep

| device | W/L (um) |
|---|---|
| sky130_fd_pr__nfet_01v8 | 5/1 |
| sky130_fd_pr__pfet_01v8 | 5/1 |
| sky130_fd_pr__nfet_01v8_lvt | 5/1 |
| sky130_fd_pr__pfet_01v8_lvt | 5/1 |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 |

Every device is instantiated in one deck behind its own zero-volt ammeter. The n-channel devices share one gate and one drain source, and the p-channel devices take the same voltages mirrored below ground through two VCVS, so one DC sweep serves all of them. The deck loads the model library once and loops over the temperatures with `option temp`. At each temperature the gate is swept from -0.4 V (off) to VDD in 5 mV steps at |VDS| = 50 mV and again at |VDS| = VDD. The sweep starts below zero because the low-threshold pfet is already in weak inversion at VGS = 0.

The deck sets `abstol=1e-15` ahead of the configuration's options. With ngspice's default of 1 pA, the weak-inversion currents near 10 pA converged to different values in two runs of one configuration, and the SS of nfet_01v8_lvt 5/1 at -40 C moved by 4 % between them. A configuration can still override `abstol`, and the watch will then report the moves that it causes.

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

The two remaining basis functions are almost collinear over the kit's range. Over the default fit temperatures they correlate at 0.9974 and the basis has a condition number of 109. P300 and the fitted curve are well determined, but a1 and a2 alone can move much more than the curve does. Compare a1 and a2 only against their standard errors.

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

The run `python3 -m opvert devices configs/tt.toml` at commit 740ee2b gave a worst VTH replay error of 0.31 mV (nfet_01v8_lvt), SS 0.17 %, slope factor 0.16 %, mu0 0.90 % (nfet_01v8) and theta 0.0035 1/V, with no extraction failure and a temperature error of 0 K. It took between 5.6 s and 8.8 s of CPU in the runs made here, depending on the load of the machine.

### Extrapolated temperatures

`--extrapolate -55 150` adds temperatures outside -40 C to 125 C to the same process. Their points and the fit's values there are shown with the role `extrapolated` in summary.md and coefficients.json, and they never enter a fit, a replay or a gate.

### Results

| file | contents |
|---|---|
| coefficients.json | configuration, P300, a1, a2 and their standard errors per device and parameter, every extracted point with its role, replay errors, failures |
| summary.md | the same as tables, with the Fcryo statement and the basis conditioning |

Units are V for VTH, mV/dec for SS, cm2/Vs for mu0 and 1/V for theta.

## Sign-off

signoff/devices.toml configures `signoff run` for the device watch. It includes the locked signoff/devices.limits.toml, has the tt corner and the bench `replay`, which runs `python3 -m opvert bench replay`. The bench loads configs/CORNER.toml, checks that its section is the corner's process, and uses signoff's model header in place of the configuration's `.lib` line. It writes its results and a line per device to its own folder under build/signoff/devices/.

| planted fault | patch | caught by |
|---|---|---|
| temperature passed in kelvin where ngspice expects Celsius | tests/faults/kelvin_temperature.patch | `temperature_readback` (273.15 K) |
| a1 and a2 exchanged in the fit evaluation | tests/faults/swapped_fit_terms.patch | `vth_replay` |

Under the kelvin fault, the models fail to converge at the temperatures that ngspice is given (233 C and above), and every sweep fails. The bench records each failed sweep as an extraction failure and still prints the read-back temperature, so the fault is caught on a value and not by a crash.

The row `baseline_moved` has no bench yet and stands on signoff/pending with everything else that is not built.

The cell watch is judged by the locked signoff/cells.limits.toml, whose rows `baseline_moved`, `dcalc_unseen`, `dcalc_coverage` and `timed_path` have no bench yet. They stand on signoff/pending as `cells:spec:ROW`.
