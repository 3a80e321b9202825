"""ngspice runner and output readers"""

from pathlib import Path

import numpy as np
import pytest

from opvert import spice

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ["i(vm1)", "i(vm2)"]


def test_read_good_wrdata():
    data = spice.read_wrdata(CASES / "wrdata_good.txt", COLUMNS)
    assert list(data) == ["sweep"] + COLUMNS
    assert np.allclose(data["sweep"], [-0.4, -0.395, -0.39])
    assert data["i(vm2)"][0] == pytest.approx(-5.76012762e-14)


def test_read_missing_wrdata():
    with pytest.raises(spice.MissingOutput):
        spice.read_wrdata(CASES / "wrdata_absent.txt", COLUMNS)


@pytest.mark.parametrize("name, words", [
    ("wrdata_garbled_header.txt", "line 1: header"),
    ("wrdata_short_row.txt", "line 3: 2 fields, expected 3"),
    ("wrdata_not_number.txt", "line 3: not a number"),
    ("wrdata_empty.txt", "is empty"),
    ("wrdata_header_only.txt", "a header and no data"),
])
def test_read_unparsed_wrdata(name, words):
    with pytest.raises(spice.UnparsedLine, match=words):
        spice.read_wrdata(CASES / name, COLUMNS)


def test_read_wrdata_refuses_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" v-sweep i(vm1) i(vm2)\n-4e-01 nan 1e-14\n")
    with pytest.raises(spice.UnparsedLine, match="not finite"):
        spice.read_wrdata(path, COLUMNS)


def test_simulated_temperatures_from_log():
    text = (CASES / "sweep_log_excerpt.txt").read_text()
    assert spice.simulated_temperatures(text) == [-40.0, -40.0, -15.0, -15.0]


def test_unreadable_simulated_temperature():
    with pytest.raises(spice.UnparsedLine):
        spice.simulated_temperatures("Doing analysis at TEMP = hot and TNOM = 27.000000\n")


def test_run_ngspice_on_unknown_model(tmp_path):
    deck = "\n".join([
        "* unknown model",
        "vd d 0 0.05",
        "vg g 0 0.9",
        "m1 d g 0 0 nosuchmodel w=1u l=1u",
        ".control",
        "op",
        ".endc",
        ".end",
    ]) + "\n"
    run = spice.run_ngspice(deck, tmp_path, "unknown_model")
    assert run.log == tmp_path / "unknown_model.log"
    with pytest.raises(spice.SimulationError):
        run.check()


def test_run_ngspice_on_good_deck(tmp_path):
    deck = "\n".join([
        "* resistor divider",
        "v1 a 0 1",
        "r1 a b 1k",
        "r2 b 0 1k",
        ".control",
        "op",
        "print v(b)",
        ".endc",
        ".end",
    ]) + "\n"
    run = spice.run_ngspice(deck, tmp_path, "divider")
    run.check()
    assert "v(b) = 5.000000e-01" in run.output


def test_render_with_missing_placeholder():
    with pytest.raises(ValueError, match="@OPTIONS@"):
        spice.render("device_sweep.sp", {"MODELS": ".lib models tt"})
