# Opvert

Opvert is a regression bench for the temperature behaviour of the sky130 low-power cells. You give it a configuration (a model library, a corner section and an ngspice option set). It sweeps the kit's transistors in ngspice from -40 C to 125 C, extracts VTH, SS, the slope factor, mu0 and theta at each temperature, and fits each parameter in the form of The EPFL Cryogenic MOSFET Model, section V, equation (12), without its Fcryo term:

    P(T) = P300 + a1 ln(300/T) + a2 (1 - T/300)     (T in kelvin)

The fit is replayed at temperatures it never saw, and the replay error is the release 0.1 gate. `opvert compare` lists every coefficient that moved beyond its stated bound between two configurations, or between a fresh run and the committed baseline of tt and ff, which is the second gate. The kit's models are trusted from -40 C to 125 C only. A temperature outside that range is simulated only when you ask for it, is marked `extrapolated` in every table, and never enters a fit or a gate.

Release 0.2, the cell watch, is under way. `opvert cells` characterises the six lpflow cells, five combinational cells and the isolation latch, on the netlists that `signoff extract` writes from the kit's layout. It places each arc's slew and load index from its own sweep, finds the latch's setup, hold and pulse width by bisection, takes internal power from the supply currents, and writes one Liberty file per cell and corner, at the kit's corners or on the grid of six temperatures and four supplies (`--grid`). Every arc also has one committed measurement point (opvert/measurement_points.toml), where the cell baseline holds its delays at -40, 25 and 125 C for tt and ff, with each arc edge's worst-case and inversion temperatures at the four grid supplies, and `opvert compare` lists what moved. `opvert inversion` sweeps every arc edge there every 5 K from -40 C to 125 C, finds its worst-case temperature and every sign change of dDelay/dT, predicts both from the fitted device parameters, and prints where prediction and measurement disagree. `opvert map` maps a small isolation wrapper onto one corner's written cells with Yosys and proves it equivalent. `opvert dcalc` checks OpenSTA's `report_dcalc` on the written Liberty against direct ngspice runs at three unseen points per arc edge, and `opvert timing-report` draws the error histograms of every written model against the kit's tables, signoff's direct runs and those points, with a list of every miss. The timed paths are not built yet. What is not built stands on signoff/pending.

## Set-up and use

You need Python 3.11 or newer, ngspice, `stdbuf` (coreutils), Yosys and OpenSTA (`sta`), the sky130A kit in `$PDK_ROOT` and the `signoff` command on your PATH. The tests run Yosys and OpenSTA on the written Liberty. These two commands set up everything else (numpy, matplotlib and liberty-parser come from the package's dependencies).

On a clean clone of commit b086037 with Python 3.11.7 (the python3 that CI uses here), on two cores and with HOME an empty folder, the main job took 19 s of wall time (the editable install, with its packages already on the machine, and one device watch of 13 temperatures) and printed `moved = 0` with exit 0. The test command ran inside `.ci/run` on a clean clone of commit 5607a78 on two cores, where the install took 8 s (its packages were already on the machine) and the tests 279 s, with every test passed but for the expected failures, the listed misses on signoff/pending. That CI run took 2514 s in all. Python 3.13.5 in a virtual environment was run on the install test and the configuration tests only, and Python 3.12 was not run.

Every command that writes into build/ takes the lock build/.opvert.lock first, so a second command on the same checkout is refused with exit 2 and the other run's process id, while the benches that signoff runs in their own folders are not.

| purpose | command |
|---|---|
| main job: the device watch on tt, compared with its committed baseline | `python3 -m pip install -e . && python3 -m opvert compare configs/tt.toml baseline/tt/devices.txt` |
| tests | `python3 -m pip install -e '.[test]' && python3 -m pytest` |

A system Python that is externally managed (Debian's python3, for example) refuses `pip install` into itself. In that case make and activate a virtual environment in the checkout first, and run the two commands in it.

    python3 -m venv .venv && . .venv/bin/activate

The environment's python3 must still find ngspice, Yosys, `sta` and `signoff` on your PATH, because pip does not install them.

The comparison prints every quantity that moved beyond its bound and `moved = N`. Its exit status follows diff: 0 when nothing moved, 1 when something moved, and 2 for an error (a side that is missing or cannot be read, a refused input, or an ngspice run that failed or was killed, which is named by its signal). Every other command exits with 0, or with 2 for an error. `python3 -m opvert cells configs/tt.toml --corner tt_025C_1v80` writes build/lib/tt_025C_1v80/CELL.lib for the six cells, and `python3 -m opvert map --corner tt_025C_1v80` then maps and proves the isolation wrapper on them. `python3 -m opvert inversion configs/tt.toml` writes build/inversion/tt/report.md with the prediction against the direct sweeps at the four grid supplies. `python3 -m opvert devices configs/tt.toml` writes build/devices/tt/coefficients.json and summary.md, and `python3 -m opvert report configs/tt.toml configs/ss.toml --extrapolate -55 150` writes build/devices/report.md with a plot per device, with points outside the kit's range marked extrapolated.

## Sign-off

Opvert is signed off by `signoff`, a tool that the project needs and does not supply. `signoff run signoff/devices.toml` judges the device watch against the locked specification in signoff/devices.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on signoff/pending, and no release is cut while that list holds a row.

`signoff run signoff/cells.toml` judges the written Liberty of the six cells at tt_025C_1v80, tt_100C_1v80, ss_n40C_1v76 and tt_n40C_1v40 against fresh ngspice runs and the kit's own tables, holds the committed sample under liberty/ equal to a fresh build, and runs the cell baseline bench once, at tt_025C_1v80 (its `baseline.moved` must be 0), and the dcalc bench at each corner, whose `dcalc.misses` and `dcalc.unchecked_arcs` must be 0. `signoff run signoff/kit_corners.toml` judges the other kit corners and `signoff run signoff/grid.toml` the 24 grid corners while you work, after `python3 -m opvert cells configs/tt.toml --grid`.

CI runs `bash .ci/run`, which installs the package, runs the tests, runs the device watch on tt as a benchmark, runs `signoff run signoff/devices.toml` whole (the replay and baseline benches at tt and ff, and four planted faults), builds the Liberty of the four corners from scratch, maps and proves the Yosys wrapper at each of them, runs the inversion study of tt at the four grid supplies and prints its comparison, runs `signoff run signoff/cells.toml` whole (with the cell baseline bench, the dcalc bench at each corner and the min-for-max fault of the inversion detector), prints the dcalc bench's CPU time at each corner, writes the timing report and prints signoff/pending.

See doc/user_guide.md for the method and doc/design_review.rst for the findings of the design review.
