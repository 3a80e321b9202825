"""Read-back of the ngspice options in force"""

import dataclasses
from pathlib import Path

import pytest

from opvert import config as configuration
from opvert import spice
from opvert.devices import sweep

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DEVICE = sweep.Device("sky130_fd_pr__nfet_01v8", 5, 1)


def block(name):
    return (CASES / name).read_text()


def cut_down(config):
    # four fit and one unseen temperature
    return dataclasses.replace(config, fit_temperatures=(-40.0, 0.0, 25.0, 125.0), unseen_temperatures=(55.0,))


def test_read_real_block():
    print("read the option block of a real tt run")
    found = spice.read_options(block("options_block_tt.txt"))
    assert found["method"] == "GEAR"
    assert found["solver"] == "KLU"
    assert found["reltol"] == 1e-3 and found["abstol"] == 1e-15 and found["vntol"] == 1e-6
    assert found["chgtol"] == 1e-14 and found["trtol"] == 7.0 and found["gmin"] == 1e-12
    assert (found["itl1"], found["itl2"], found["itl4"]) == (200, 100, 10)


def test_read_garbled_block():
    print("a block whose reltol line holds no number")
    with pytest.raises(spice.UnparsedLine, match="reltol"):
        spice.read_options(block("options_block_garbled.txt"))


def test_read_truncated_block():
    print("a block cut off after its matrix solver heading")
    text = block("options_block_tt.txt")
    with pytest.raises(spice.UnparsedLine, match="no readable reltol line"):
        spice.read_options(text[:text.index("Matrix solver:") + len("Matrix solver:")])


def test_read_missing_block():
    print("a sweep log without an option block")
    with pytest.raises(spice.MissingOptions):
        spice.read_options(block("sweep_log_excerpt.txt"))


def test_read_marker_without_block():
    print("the marker with no block under it")
    with pytest.raises(spice.MissingOptions):
        spice.read_options("opvert options\nError: no circuit loaded\n")


@pytest.mark.parametrize("options, case", [
    ("klu method=gear reltol=1e-3", "options_block_tt.txt"),
    ("klu method=trap reltol=1e-4", "options_block_tt_trap.txt"),
    ("abstol=1e-15 itl1=200 trtol=7 gmin=1e-12", "options_block_tt.txt"),
])
def test_check_passes_on_equal_options(options, case):
    print(f"'{options}' against {case}")
    spice.verify_options(options, block(case))


@pytest.mark.parametrize("options, case, words", [
    ("reltol=1e-4", "options_block_tt.txt", "reltol 0.001"),
    ("reltol=1e-3", "options_block_tt_trap.txt", "reltol 0.0001"),
    ("method=gear", "options_block_tt_trap.txt", "TRAPEZOIDAL"),
    ("method=trap", "options_block_tt.txt", "GEAR"),
    ("itl1=100", "options_block_tt.txt", "itl1 200"),
])
def test_check_fails_on_different_options(options, case, words):
    print(f"'{options}' against {case} must differ")
    with pytest.raises(spice.OptionMismatch, match=words):
        spice.verify_options(options, block(case))


@pytest.mark.parametrize("printed, passes", [("0.0010000000009", True), ("0.0010000000011", False),
                                             ("0.0009999999991", True), ("0.0009999999989", False)])
def test_check_tolerance_limit(printed, passes):
    print(f"reltol=1e-3 asked, {printed} read")
    line = "reltol      (current) = "
    text = block("options_block_tt.txt").replace(f"{line}0.001\n", f"{line}{printed}\n")
    if passes:
        spice.verify_options("reltol=1e-3", text)
        return
    with pytest.raises(spice.OptionMismatch, match=printed):
        spice.verify_options("reltol=1e-3", text)


def test_check_fails_on_sparse_solver():
    print("klu asked, Sparse 1.3 read")
    text = block("options_block_tt.txt").replace("\nKLU\n", "\nSparse 1.3\n")
    with pytest.raises(spice.OptionMismatch, match="Sparse 1.3"):
        spice.verify_options("klu", text)


def test_check_fails_on_missing_and_garbled_blocks():
    print("the check on a log without a block and on a garbled block")
    with pytest.raises(spice.MissingOptions):
        spice.verify_options("klu method=gear reltol=1e-3", block("sweep_log_excerpt.txt"))
    with pytest.raises(spice.UnparsedLine):
        spice.verify_options("klu method=gear reltol=1e-3", block("options_block_garbled.txt"))


def test_check_refuses_an_option_it_cannot_read():
    print("an option without a printed line")
    with pytest.raises(spice.UnverifiableOption, match="maxord"):
        spice.verify_options("maxord=2", block("options_block_tt.txt"))


def test_trap_configuration_reads_back(tmp_path):
    print("sweep nfet_01v8 5/1 with configs/tt_trap.toml at five temperatures")
    config = cut_down(configuration.load(REPOSITORY / "configs" / "tt_trap.toml"))
    result = sweep.run_sweep(config, tmp_path, (DEVICE,), quiet=True)
    assert result.failed == {}
    found = spice.read_options((tmp_path / "device_sweep.log").read_text())
    assert found["method"] == "TRAPEZOIDAL"
    assert found["solver"] == "KLU"
    assert found["reltol"] == pytest.approx(1e-4, rel=1e-9)


def test_configuration_abstol_overrides_deck(tmp_path):
    print("a configuration's abstol=1e-14 overrides the deck's 1e-15")
    config = cut_down(configuration.from_mapping("tt", {"options": "klu method=gear reltol=1e-3 abstol=1e-14"}))
    sweep.run_sweep(config, tmp_path, (DEVICE,), quiet=True)
    found = spice.read_options((tmp_path / "device_sweep.log").read_text())
    assert found["abstol"] == pytest.approx(1e-14, rel=1e-9)
