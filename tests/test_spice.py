"""ngspice runner and output readers"""

import shutil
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
    printed = [line for line in run.output.splitlines() if line.startswith("v(b) = ")]
    assert len(printed) == 1 and float(printed[0].split("=")[1]) == pytest.approx(0.5, rel=1e-9)


def test_render_with_missing_placeholder():
    with pytest.raises(ValueError, match="@OPTIONS@"):
        spice.render("device_sweep.sp", {"MODELS": ".lib models tt"})


def test_callback_sees_every_marker_in_order(tmp_path):
    print("a callback collects ngspice's output line by line")
    deck = "\n".join([
        "* resistor divider at three temperatures",
        "v1 a 0 1",
        "r1 a b 1k",
        "r2 b 0 1k",
        ".control",
        "foreach t -40 25 125",
        "  option temp = $t",
        '  echo "opvert marker t=$t"',
        "  op",
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    lines = []
    run = spice.run_ngspice(deck, tmp_path, "markers", on_line=lines.append)
    run.check()
    assert [line for line in lines if line.startswith("opvert marker")] == [
        "opvert marker t=-40", "opvert marker t=25", "opvert marker t=125"]
    assert lines == run.output.splitlines()


def test_failing_callback_stops_the_run(tmp_path):
    print("a callback that raises ends ngspice and passes its error on")
    def refuse(line):
        raise RuntimeError(f"refused '{line}'")
    with pytest.raises(RuntimeError, match="refused"):
        spice.run_ngspice("* empty deck\n.end\n", tmp_path, "refused", on_line=refuse)


@pytest.mark.parametrize("present, missing", [("stdbuf", "ngspice"), ("ngspice", "stdbuf")])
def test_run_without_a_tool_fails(tmp_path, monkeypatch, present, missing):
    print(f"a PATH that holds {present} and no {missing}")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / present).symlink_to(shutil.which(present))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(spice.SimulationError, match=f"^{missing} is not on PATH$"):
        spice.run_ngspice("* empty deck\n.end\n", tmp_path / "run", "absent")
    assert not (tmp_path / "run" / "absent.log").exists()


@pytest.mark.parametrize("returncode, text", [
    (-9, "was killed by signal SIGKILL (9)"),
    (-15, "was killed by signal SIGTERM (15)"),
    (3, "exited with code 3"),
])
def test_exit_status(returncode, text):
    print(f"return code {returncode} reads '{text}'")
    assert spice.exit_status(returncode) == text


def test_killed_run_fails_by_signal(tmp_path):
    print("a made-up run killed by SIGKILL is reported by its signal")
    run = spice.NgspiceRun(-9, "Circuit: * divider\n", "", tmp_path / "killed.log")
    with pytest.raises(spice.SimulationError, match=r"^ngspice was killed by signal SIGKILL \(9\); see "):
        run.check()


def test_run_ignores_the_callers_start_up_file(tmp_path, monkeypatch):
    print("a caller's start-up file in another compatibility mode is not used")
    caller = tmp_path / "caller"
    caller.mkdir()
    (caller / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(caller))
    deck = "* start-up check\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    run = spice.run_ngspice(deck, tmp_path / "run", "start_up")
    assert "Compatibility modes selected: hs a" in run.output
    spice.verify_start_up(run.output)


@pytest.mark.parametrize("log_text", [
    "Note: No compatibility mode selected!\n",
    "Note: Compatibility modes selected: ps\n",
    "Note: Compatibility modes selected: hs a\nNote: Compatibility modes selected: hs a\n",
    "",
], ids=["none", "other mode", "twice", "missing"])
def test_start_up_other_than_the_kits_fails(log_text):
    print(f"a log whose compatibility mode is not the kit's: {log_text.strip() or 'no line'}")
    with pytest.raises(spice.StartUpMismatch):
        spice.verify_start_up(log_text)
