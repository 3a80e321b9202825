"""Cell device geometries from extracted netlists"""

import shutil
from pathlib import Path

import pytest

from opvert.devices import geometries
from opvert.devices.sweep import Device

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "extracted"
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CLKBUF = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
EXPECTED = (
    Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    Device("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
    Device("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15),
    Device("sky130_fd_pr__pfet_01v8_hvt", 0.55, 0.15),
    Device("sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15),
    Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
    Device("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15),
)


def fixtures(cells=None):
    # map each watched cell to its fixture netlist
    return {cell: FIXTURES / f"{cell}.spice" for cell in cells or geometries.read_cells()}


def fake_signoff(folder, body):
    # put a signoff script on PATH that only runs the given shell lines
    folder.mkdir()
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder


# cell list and collection

def test_cell_list():
    print("opvert/cells.toml lists the six watched cells")
    cells = geometries.read_cells()
    assert len(cells) == 6 and cells[0] == CELL and cells[-1] == LATCH


def test_fixtures_give_the_seven_devices():
    print("the six fixture netlists hold exactly seven distinct devices, in model, W, L order")
    devices = geometries.collect(fixtures())
    assert tuple(devices) == EXPECTED
    assert devices[Device("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)] == (LATCH,)


def test_device_of_two_cells_lists_both():
    print("clkbufkapwr_8 and clkinvkapwr_2 share two devices, read in both orders")
    for cells in ((CLKBUF, CLKINV), (CLKINV, CLKBUF)):
        devices = geometries.collect(fixtures(cells))
        assert devices == {
            Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15): (CLKBUF, CLKINV),
            Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15): (CLKBUF, CLKINV),
        }


def test_cell_order_does_not_change_the_file():
    print("the written file is the same for the cells in forward, reversed and shuffled order")
    cells = geometries.read_cells()
    forward = geometries.render(geometries.collect(fixtures(cells)))
    for order in (cells[::-1], cells[3:] + cells[:3]):
        assert geometries.render(geometries.collect(fixtures(order))) == forward


def test_devices_in_both_orders_are_sorted():
    print("devices given greatest first and least first come out in the same order")
    users = {device: ("b", "a") for device in EXPECTED}
    for order in (EXPECTED, EXPECTED[::-1]):
        assert tuple(geometries.in_order({device: users[device] for device in order})) == EXPECTED
    assert set(geometries.in_order(users).values()) == {("a", "b")}


def test_committed_file_matches_the_fixtures():
    print("opvert/cell_devices.toml equals, byte for byte, the file written from the fixtures")
    written = geometries.render(geometries.collect(fixtures()))
    assert geometries.CELL_DEVICES_FILE.read_text() == written
    assert written.splitlines()[0] == geometries.HEADER
    assert geometries.cell_devices() == EXPECTED


def test_hand_written_netlist_is_read():
    print("continued lines, upper case and spaces around = are read")
    devices = geometries.read_netlist(CASES / "geometry_hand_written.spice", CELL)
    assert devices == [Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
                       Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]


# netlist refusals

@pytest.mark.parametrize("case, error, where, words", [
    ("geometry_no_transistor", geometries.NoTransistor, "", "holds no transistor"),
    ("geometry_not_transistor", geometries.NotATransistor, ":4", "sky130_fd_pr__cap_mim_m3_1"),
    ("geometry_cell_instance", geometries.NotATransistor, ":4", "sky130_fd_sc_hd__inv_1"),
    ("geometry_no_width", geometries.MissingSize, ":4", "X1 has no w="),
    ("geometry_no_length", geometries.MissingSize, ":3", "X0 has no l="),
    ("geometry_scaled_width", geometries.BadSize, ":3", "w=420000u"),
    ("geometry_suffixed_length", geometries.BadSize, ":3", "l=0.15u"),
    ("geometry_width_not_number", geometries.BadSize, ":3", "w=wn"),
    ("geometry_zero_length", geometries.BadSize, ":3", "not positive"),
    ("geometry_width_twice", geometries.BadSize, ":3", "w= 2 times"),
    ("geometry_wrong_subckt", geometries.WrongSubcircuit, ":2", "sky130_fd_sc_hd__lpflow_inputiso0n_1, not"),
    ("geometry_no_subckt", geometries.WrongSubcircuit, ":2", "before any .subckt line"),
    ("geometry_title_only", geometries.WrongSubcircuit, "", "no .subckt line"),
    ("geometry_second_subckt", geometries.WrongSubcircuit, ":5", "a second time"),
    ("geometry_resistor", geometries.UnparsedNetlistLine, ":4", "Rw0"),
    ("geometry_after_ends", geometries.UnparsedNetlistLine, ":5", "X1"),
    ("geometry_garbled_instance", geometries.UnparsedNetlistLine, ":3", "X0"),
    ("geometry_end_without_ends", geometries.UnclosedSubcircuit, ":5", ".end comes before the .ends"),
])
def test_garbled_netlist_is_refused(case, error, where, words):
    print(f"{case} is refused with {error.__name__}")
    path = CASES / f"{case}.spice"
    with pytest.raises(error) as refusal:
        geometries.read_netlist(path, CELL)
    assert f"{path}{where}:" in str(refusal.value) and words in str(refusal.value)


def test_netlist_cut_short_is_refused():
    print("a netlist cut at a line end, after three of its six transistors and before .ends, is refused")
    path = CASES / "geometry_cut_short.spice"
    with pytest.raises(geometries.UnclosedSubcircuit, match="has no .ends line"):
        geometries.read_netlist(path, CELL)


def test_missing_netlist_is_refused(tmp_path):
    print("a cell without a netlist is refused by name")
    with pytest.raises(geometries.MissingNetlist, match=CELL):
        geometries.collect({CELL: tmp_path / f"{CELL}.spice"})


# cell list refusals

@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("cells = [", "not valid TOML"),
    ("watched = []", "cells = [...]"),
    ("cells = []", "cells = [...]"),
    ('cells = ["a", 2]', "cells = [...]"),
    ('cells = ["a", "b", "a"]', "lists a more than once"),
])
def test_garbled_cell_list_is_refused(tmp_path, text, words):
    print(f"cell list {text!r} is refused")
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text + "\n")
    with pytest.raises(geometries.CellListError, match=words.replace("[", r"\[").replace(".", r"\.")):
        geometries.read_cells(path)


# committed file refusals

def edited(tmp_path, change):
    # write a copy of the committed file with one change
    path = tmp_path / "cell_devices.toml"
    path.write_text(change(geometries.CELL_DEVICES_FILE.read_text()))
    return path


def swap_first_two(text):
    header, *entries = text.split("\n\n")
    return "\n\n".join([header, entries[1].rstrip("\n"), entries[0] + "\n"] + entries[2:])


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("Do not edit.", ""), "differs from what opvert geometries writes"),
    (swap_first_two, "differs from what opvert geometries writes"),
    (lambda text: text.replace("w_um = 1.0", "w_um = 1"), "device entry 6"),
    (lambda text: text.replace("w_um = 0.36", "w_um = 0.0"), "device entry 7"),
    (lambda text: text.replace("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"), "entry 7"),
    (lambda text: text.replace('cells = [\n    "sky130_fd_sc_hd__lpflow_inputisolatch_1",\n]\n',
                               "cells = []\n"), "device entry 4"),
    (lambda text: text.replace("l_um = 0.15", "l_um = 0.15\nm = 2", 1), "device entry 1"),
    (lambda text: text.replace("model = ", "model = [", 1), "not valid TOML"),
])
def test_edited_cell_devices_is_refused(tmp_path, change, words):
    print(f"an edited opvert/cell_devices.toml is refused ({words})")
    path = edited(tmp_path, change)
    with pytest.raises(geometries.CellDevicesError, match=words):
        geometries.cell_devices(path)


def test_missing_cell_devices_is_refused(tmp_path):
    print("a missing opvert/cell_devices.toml is refused")
    with pytest.raises(geometries.CellDevicesError, match="does not exist"):
        geometries.cell_devices(tmp_path / "cell_devices.toml")


@pytest.mark.parametrize("listed, words", [
    (geometries.read_cells() + ("sky130_fd_sc_hd__inv_1",), "no device of sky130_fd_sc_hd__inv_1"),
    (geometries.read_cells()[:-1], f"{LATCH} is not listed"),
])
def test_stale_cell_devices_is_refused(tmp_path, listed, words):
    print(f"a cell list that the committed file does not match is refused ({words})")
    cells = tmp_path / "cells.toml"
    cells.write_text("cells = [" + ", ".join(f'"{cell}"' for cell in listed) + "]\n")
    with pytest.raises(geometries.CellDevicesError, match=words):
        geometries.cell_devices(cells_path=cells)


# extraction with signoff

def test_fresh_extraction_matches_the_fixtures(tmp_path):
    print("signoff extract of the six cells gives the fixtures' devices and the committed file")
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "opvert").mkdir()
    shutil.copy(geometries.CELLS_FILE, tmp_path / "opvert" / "cells.toml")
    devices = geometries.update(tmp_path)
    fresh = {cell: tmp_path / "build" / "extracted" / f"{cell}.spice" for cell in geometries.read_cells()}
    assert geometries.collect(fresh) == devices == geometries.collect(fixtures())
    assert (tmp_path / "opvert" / "cell_devices.toml").read_text() == geometries.CELL_DEVICES_FILE.read_text()


def test_missing_signoff_is_refused(tmp_path, monkeypatch):
    print("extraction without signoff on PATH is refused")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(geometries.ExtractError, match="signoff is not on PATH"):
        geometries.extract((CELL,), ROOT, tmp_path / "extracted", tmp_path / "logs")


def test_failed_signoff_is_refused(tmp_path):
    print("signoff extract of a cell that does not exist stops with its exit code")
    with pytest.raises(geometries.ExtractError, match="exited with code 1: .*nocell"):
        geometries.extract(("nocell",), ROOT, tmp_path / "extracted", tmp_path / "logs")


def test_netlist_not_written_is_refused(tmp_path, monkeypatch):
    print("a signoff that exits cleanly without writing, over an old netlist, is refused")
    bin_folder = fake_signoff(tmp_path / "bin", "exit 0")
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    old = tmp_path / "extracted" / f"{CELL}.spice"
    old.parent.mkdir()
    shutil.copy(FIXTURES / f"{CELL}.spice", old)
    with pytest.raises(geometries.ExtractError, match=f"without writing {old}"):
        geometries.extract((CELL,), ROOT, tmp_path / "extracted", tmp_path / "logs")
