"""Cell baseline reproduced by a rerun"""

import time
from pathlib import Path

from opvert import baseline, config
from opvert.cells import watch

ROOT = Path(__file__).resolve().parent.parent
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
# the latch's SLEEP_B arcs start from a stored state, and its sweep is the costly one
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def cell_rows(text, cell, kinds=("point", "delay", "turns")):
    # take the rows of one cell's block
    rows, inside = [], False
    for line in text.splitlines():
        if line.startswith(("cell ", "end ")):
            inside = line == f"cell {cell}"
        elif inside and line.startswith(kinds):
            rows.append(line)
    return rows


def delay_rows(result_set, cell):
    return [" ".join(["delay", arc, edge] + [baseline.significant(value) for value in delays])
            for (name, arc, edge), delays in result_set.delays.items() if name == cell]


def test_rerun_reproduces_committed_rows(tmp_path):
    print(f"{INVERTER} measured afresh at tt gives every committed row, turns at four supplies included, digit for "
          f"digit, and {LATCH} swept at the configuration's own supply only gives its committed delay rows")
    tt = config.load(ROOT / "configs" / "tt.toml")
    stored = baseline.read_cells(baseline.cell_path_for("tt", ROOT / "baseline"))
    committed = (ROOT / "baseline" / "tt" / "cells.txt").read_text()
    started = time.monotonic()

    # sweep the inverter at the stored supplies and compare its whole block
    fresh = watch.measure(tt, tmp_path / "inverter", temperatures=stored.temperatures, supplies=stored.supplies,
                          root=ROOT, cells=[INVERTER], jobs=1, out=print)
    text = baseline.cell_text(fresh, tt, "--cells configs/tt.toml")
    assert len(cell_rows(committed, INVERTER, "turns")) == 2
    assert cell_rows(text, INVERTER) == cell_rows(committed, INVERTER)
    print(f"{INVERTER}: {time.monotonic() - started:.1f} s")

    # sweep the latch at the configuration's supply alone and compare its delay rows
    latch_started = time.monotonic()
    fresh = watch.measure(tt, tmp_path / "latch", temperatures=stored.temperatures, supplies=(), root=ROOT,
                          cells=[LATCH], jobs=1, out=print)
    assert fresh.supplies == () and fresh.vdd == stored.vdd
    assert len(cell_rows(committed, LATCH, "delay")) == 4
    assert delay_rows(fresh, LATCH) == cell_rows(committed, LATCH, "delay")
    print(f"{LATCH}: {time.monotonic() - latch_started:.1f} s, both {time.monotonic() - started:.1f} s")
