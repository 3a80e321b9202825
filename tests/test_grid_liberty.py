"""Liberty header of a grid corner the kit does not ship"""

import re
from pathlib import Path

import pytest

from opvert.cells import arcs, kit, liberty
from opvert.cells.corners import grid_corners, parse_corner
from opvert.cells.model import CellModel, TimingArc

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "liberty" / "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = "tt_060C_1v95"


@pytest.fixture(scope="module")
def written():
    print(f"{CELL} written at {CORNER} from the sample's tables, with the corner's own header")
    corner = parse_corner(CORNER)
    kit_cell = kit.read_cell(CELL)
    read = liberty.read_library(SAMPLE / f"{CELL}.lib")["cells"][CELL]
    timing = [TimingArc(related, pin, arcs.timing_sense(kit_cell.outputs[0].function, ["A"], related),
                        "combinational", tables) for (related, pin), tables in read["arcs"].items()]
    model = CellModel(kit_cell, CORNER, read["capacitance"], timing, read["leakage"], {"Y": 0.423}, 1.5)
    header = liberty.corner_header(corner, [kit_cell])
    return liberty.write_library([model], kit.read_conventions(), header, "a test")


def attribute(text, name):
    found = re.findall(rf"^\s*{name} : ([^;]+);", text, re.MULTILINE)
    assert len(found) == 1, f"{name} is written {len(found)} times"
    return found[0].strip().strip('"')


def test_corner_is_on_the_grid_and_not_shipped():
    print(f"{CORNER} is a grid corner and the kit ships no Liberty for it")
    assert CORNER in grid_corners("tt")
    assert not parse_corner(CORNER).kit_ships
    with pytest.raises(kit.KitError):
        kit.read_corner_header(CORNER)


def test_header_follows_the_corner_name(written):
    print(f"voltage_map, nom_voltage, nom_temperature and operating_conditions of {CORNER}")
    voltages = dict(re.findall(r'voltage_map \("(\w+)", ([-\d.]+)\);', written))
    assert voltages == {"KAPWR": "1.95", "VPWR": "1.95", "VPB": "1.95", "VGND": "0", "VNB": "0"}
    assert float(attribute(written, "nom_voltage")) == 1.95
    assert float(attribute(written, "nom_temperature")) == 60
    assert float(attribute(written, "nom_process")) == 1
    assert attribute(written, "default_operating_conditions") == CORNER
    block = re.search(rf'operating_conditions \("{CORNER}"\) \{{(.*?)\}}', written, re.DOTALL)
    assert block, f"no operating_conditions group named {CORNER}"
    assert float(attribute(block.group(1), "temperature")) == 60
    assert float(attribute(block.group(1), "voltage")) == 1.95
    assert float(attribute(block.group(1), "process")) == 1
    assert written.splitlines()[1] == f'library ("opvert_lpflow_clkinvkapwr_2_{CORNER}") {{'
