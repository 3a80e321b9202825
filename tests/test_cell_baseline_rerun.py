"""Cell baseline reproduced by a rerun"""

from pathlib import Path

from opvert import baseline, config
from opvert.cells import watch

ROOT = Path(__file__).resolve().parent.parent
# the simplest cell and the latch, whose SLEEP_B arcs start from a stored state
CELLS = ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputisolatch_1")


def cell_rows(text, cell):
    # the rows of one cell's block
    rows, inside = [], False
    for line in text.splitlines():
        if line.startswith(("cell ", "end ")):
            inside = line == f"cell {cell}"
        elif inside:
            rows.append(line)
    return rows


def test_rerun_reproduces_committed_rows(tmp_path):
    print(f"{' and '.join(CELLS)} measured afresh at tt give the committed baseline rows digit for digit")
    tt = config.load(ROOT / "configs" / "tt.toml")
    stored = baseline.read_cells(baseline.cell_path_for("tt", ROOT / "baseline"))
    fresh = watch.measure(tt, tmp_path / "run", temperatures=stored.temperatures, root=ROOT, cells=CELLS,
                          jobs=2, out=print)
    text = baseline.cell_text(fresh, tt, "--cells configs/tt.toml")
    committed = (ROOT / "baseline" / "tt" / "cells.txt").read_text()
    for cell in CELLS:
        assert cell_rows(committed, cell)
        assert cell_rows(text, cell) == cell_rows(committed, cell)
