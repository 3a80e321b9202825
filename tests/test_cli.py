"""Command line refusals"""

import os
import subprocess
from pathlib import Path

import pytest

from opvert import cli

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_DIR")


def bench(cwd, **signoff):
    # run the console script with only the given SIGNOFF_* variables
    env = {key: value for key, value in os.environ.items() if key not in SIGNOFF}
    env.update(signoff)
    return subprocess.run(["opvert", "bench", "replay"], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def corner(tmp_path, model_library):
    # a corner folder with configs/slow.toml loading section tt of a small library
    models = model_library("tt", "ss")
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "slow.toml").write_text(f'models = "{models}"\nsection = "tt"\n')
    header = tmp_path / "corner.spice"
    header.write_text(f"* header\n.include {tmp_path}/combined/corners/tt.spice\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path / "signoff")}


def test_bench_without_signoff_environment(tmp_path):
    result = bench(tmp_path)
    assert result.returncode != 0
    assert "ConfigError: SIGNOFF_HEADER is not set" in result.stderr


def test_bench_refuses_other_process(tmp_path, corner):
    result = bench(tmp_path, **dict(corner, SIGNOFF_PROCESS="ss"))
    assert result.returncode == 2
    assert "configs/slow.toml loads section tt, but the corner's process is ss" in result.stderr
    assert not (tmp_path / "signoff").exists()


def test_bench_refuses_missing_header(tmp_path, corner):
    result = bench(tmp_path, **dict(corner, SIGNOFF_HEADER=str(tmp_path / "absent.spice")))
    assert result.returncode == 2
    assert "the signoff header" in result.stderr and "does not exist" in result.stderr
    assert not (tmp_path / "signoff").exists()


def test_bench_refuses_vdd_outside_range(tmp_path, corner, monkeypatch, capsys, no_run):
    monkeypatch.chdir(tmp_path)
    for key, value in dict(corner, SIGNOFF_VDD="5").items():
        monkeypatch.setenv(key, value)
    assert cli.main(["bench", "replay"]) == 2
    assert "vdd" in capsys.readouterr().err


@pytest.mark.parametrize("vdd, passes", [("1.5", True), ("1.76", True), ("1.8", True), ("1.95", True),
                                         ("1.49", False), ("1.96", False), ("1.0", False)])
def test_bench_supply_limits(tmp_path, corner, monkeypatch, no_run, vdd, passes):
    print(f"SIGNOFF_VDD={vdd} against the device watch's checked supply range")
    monkeypatch.chdir(tmp_path)
    for key, value in dict(corner, SIGNOFF_VDD=vdd).items():
        monkeypatch.setenv(key, value)
    if passes:
        assert cli.bench_configuration().vdd == float(vdd)
        return
    with pytest.raises(cli.configuration.ConfigError, match=f"vdd {float(vdd):g} V is outside the checked supply"):
        cli.bench_configuration()


@pytest.mark.parametrize("lines, found", [
    ([".include /kit/combined/corners/ss.spice"], "ss"),
    ([".include /kit/combined/corners/tt.spice", ".include /kit/combined/corners/ss.spice"], "tt, ss"),
    ([".lib /kit/combined/sky130.lib.spice tt"], "no section"),
], ids=["other section", "two sections", "no corner file"])
def test_bench_refuses_a_header_of_another_section(tmp_path, corner, monkeypatch, capsys, no_run, lines, found):
    print(f"the signoff header loads {found} where configs/slow.toml asks for tt")
    Path(corner["SIGNOFF_HEADER"]).write_text("\n".join(["* header"] + lines) + "\n")
    monkeypatch.chdir(tmp_path)
    for key, value in corner.items():
        monkeypatch.setenv(key, value)
    for name in ("replay", "baseline"):
        assert cli.main(["bench", name]) == 2
        assert f"loads the corner files of {found}, but configs/slow.toml asks for tt" in capsys.readouterr().err


def test_header_sections_of_a_signoff_header():
    print("the corner files of a header as signoff writes it")
    header = Path(__file__).parent / "fixtures" / "signoff_header_ff.spice"
    assert cli.header_sections(header) == ["ff"]


def test_unforeseen_error_exits_with_error_status(monkeypatch, capsys):
    print("an unforeseen error inside opvert compare exits with 2 and its traceback, not with the 1 of a move")

    def broken(arguments):
        raise KeyError("sky130_fd_sc_hd__nokit_cell")
    monkeypatch.setattr(cli.baseline, "read_stored", broken)
    assert cli.main(["compare", "a.txt", "b.txt"]) == 2
    error = capsys.readouterr().err
    assert "Traceback" in error and "KeyError" in error and "unforeseen error" in error


@pytest.mark.parametrize("corner, words", [
    ("tt_025C_9v99", "has a supply of 9.99 V"),
    ("ss_n40C_1v76", "is of process ss"),
])
def test_loads_refuses_a_bad_corner_before_any_run(monkeypatch, capsys, no_build_run, corner, words):
    print(f"opvert loads --corner {corner} is refused by name before any simulation")
    def measured(*arguments):
        raise AssertionError("a load was measured")
    monkeypatch.setattr(cli.ranges, "largest_load", measured)
    assert cli.main(["loads", "configs/tt.toml", "--corner", corner]) == 2
    assert words in capsys.readouterr().err
