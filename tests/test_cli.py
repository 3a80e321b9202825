"""Command line refusals"""

import os
import subprocess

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
    header.write_text(f".lib {models} tt\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path / "signoff")}


def test_bench_without_signoff_environment(tmp_path):
    result = bench(tmp_path)
    assert result.returncode != 0
    assert "ConfigError: SIGNOFF_HEADER is not set" in result.stderr


def test_bench_refuses_other_process(tmp_path, corner):
    result = bench(tmp_path, **dict(corner, SIGNOFF_PROCESS="ss"))
    assert result.returncode == 1
    assert "configs/slow.toml loads section tt, but the corner's process is ss" in result.stderr
    assert not (tmp_path / "signoff").exists()


def test_bench_refuses_missing_header(tmp_path, corner):
    result = bench(tmp_path, **dict(corner, SIGNOFF_HEADER=str(tmp_path / "absent.spice")))
    assert result.returncode == 1
    assert "the signoff header" in result.stderr and "does not exist" in result.stderr
    assert not (tmp_path / "signoff").exists()


def test_bench_refuses_vdd_outside_range(tmp_path, corner, monkeypatch, capsys, no_run):
    monkeypatch.chdir(tmp_path)
    for key, value in dict(corner, SIGNOFF_VDD="5").items():
        monkeypatch.setenv(key, value)
    assert cli.main(["bench", "replay"]) == 1
    assert "vdd" in capsys.readouterr().err
