"""Cell baseline reproduced by a rerun"""

from pathlib import Path

from opvert import baseline, config
from opvert.cells import watch

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def cell_rows(text, cell):
    # the rows of one cell's block
    rows, inside = [], False
    for line in text.splitlines():
        if line.startswith("cell "):
            inside = line == f"cell {cell}"
        elif inside:
            rows.append(line)
    return rows


def test_rerun_reproduces_committed_rows(tmp_path):
    print(f"{CELL} measured afresh at tt gives the committed baseline rows digit for digit")
    tt = config.load(ROOT / "configs" / "tt.toml")
    stored = baseline.read_cells(baseline.cell_path_for("tt", ROOT / "baseline"))
    fresh = watch.measure(tt, tmp_path / "run", temperatures=stored.temperatures, root=ROOT, cells=[CELL],
                          jobs=1, out=print)
    text = baseline.cell_text(fresh, tt, "--cells configs/tt.toml")
    committed = (ROOT / "baseline" / "tt" / "cells.txt").read_text()
    assert cell_rows(committed, CELL)
    assert cell_rows(text, CELL) == cell_rows(committed, CELL)
