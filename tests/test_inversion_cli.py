"""Inversion command line"""

import fcntl
import re
import subprocess
from pathlib import Path

import pytest

from opvert import cli, lock
from opvert.inversion import model, run, study

ROOT = Path(__file__).resolve().parent.parent
RUN_NAME = re.compile(r"`(?P<command>opvert inversion configs/tt\.toml[^`]*)` (at commit \S+|outside a git checkout)")


def refuse_sweep(*arguments, **keywords):
    raise AssertionError("an inversion sweep started")


@pytest.fixture
def no_study_run(monkeypatch, no_run, no_build_run):
    # make the device watch, the sweep, extraction, sessions and worker pools fail loudly
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr("opvert.inversion.run.measure", refuse_sweep)


@pytest.fixture
def stub_study(monkeypatch, no_run, no_build_run):
    # stand in for run_study and record what it receives
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr("opvert.inversion.run.measure", refuse_sweep)
    calls = []

    def run_study(config, supplies, out_dir, run_name, extrapolated=(), jobs=None, **keywords):
        calls.append({"config": config.name, "supplies": tuple(supplies), "out_dir": Path(out_dir),
                      "run_name": run_name, "extrapolated": tuple(extrapolated), "jobs": jobs})
        return ["made-up case"]

    monkeypatch.setattr(study, "run_study", run_study)
    return calls


# refusals

@pytest.mark.parametrize("options, words", [
    (["--supply", "1.19"], "supply 1.19 V lies outside 1.20 V to 1.95 V"),
    (["--supply", "1.96"], "supply 1.96 V lies outside 1.20 V to 1.95 V"),
    (["--supply", "1.80", "--supply", "1.96"], "supply 1.96 V lies outside 1.20 V to 1.95 V"),
    (["--extrapolate", "25"], "25 C lies inside -40 C to 125 C, so it is no extrapolation"),
    (["--extrapolate", "-40"], "-40 C lies inside -40 C to 125 C"),
    (["--extrapolate", "150", "--extrapolate", "125"], "125 C lies inside -40 C to 125 C"),
], ids=["supply below", "supply above", "second supply above", "extrapolation inside", "lowest temperature",
        "highest temperature"])
def test_inversion_refuses_before_any_run(tmp_path, capsys, no_study_run, options, words):
    print(f"opvert inversion configs/tt.toml {' '.join(options)}: exit 2 naming '{words}', no run started")
    out_dir = tmp_path / "out"
    assert cli.main(["inversion", "configs/tt.toml", *options, "--out", str(out_dir)]) == cli.EXIT_ERROR
    assert f"opvert: SweepRunError: {words}" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_inversion_refusal_keeps_an_earlier_run(tmp_path, capsys, no_study_run):
    print("a refused opvert inversion leaves the earlier run in its out folder whole")
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    (out_dir / "report.md").write_text("earlier report\n")
    assert cli.main(["inversion", "configs/tt.toml", "--supply", "1.96", "--out", str(out_dir)]) == cli.EXIT_ERROR
    assert "supply 1.96 V lies outside" in capsys.readouterr().err
    assert sorted(path.name for path in out_dir.iterdir()) == ["report.md"]
    assert (out_dir / "report.md").read_text() == "earlier report\n"


# accepted runs

@pytest.mark.parametrize("options, supplies, extrapolated, jobs, command", [
    (["--supply", "1.20"], (1.20,), (), None, "opvert inversion configs/tt.toml --supply 1.2"),
    (["--supply", "1.95"], (1.95,), (), None, "opvert inversion configs/tt.toml --supply 1.95"),
    (["--supply", "1.95", "--supply", "1.20", "--extrapolate", "-55", "--extrapolate", "150", "-j", "3"],
     (1.95, 1.20), (-55.0, 150.0), 3,
     "opvert inversion configs/tt.toml --supply 1.95 --supply 1.2 --extrapolate -55 --extrapolate 150"),
    (["--extrapolate", "-40.1", "--extrapolate", "125.1"], model.GRID_SUPPLIES, (-40.1, 125.1), None,
     "opvert inversion configs/tt.toml --extrapolate -40.1 --extrapolate 125.1"),
], ids=["lowest supply", "highest supply", "two supplies and extrapolations", "extrapolations past each end"])
def test_inversion_passes_its_options_to_the_study(tmp_path, capsys, stub_study, options, supplies, extrapolated,
                                                   jobs, command):
    print(f"opvert inversion configs/tt.toml {' '.join(options)}: the study gets {supplies} V and {extrapolated} C")
    out_dir = tmp_path / "out"
    assert cli.main(["inversion", "configs/tt.toml", *options, "--out", str(out_dir)]) == cli.EXIT_SAME
    assert len(stub_study) == 1
    call = stub_study[0]
    assert (call["config"], call["supplies"], call["out_dir"]) == ("tt", supplies, out_dir)
    assert (call["extrapolated"], call["jobs"]) == (extrapolated, jobs)
    name = RUN_NAME.fullmatch(call["run_name"])
    assert name, call["run_name"]
    assert name.group("command") == command
    assert f"wrote {out_dir / 'report.md'}, {out_dir / 'comparison.txt'} and {out_dir / 'inversion.json'}" in \
        capsys.readouterr().out


def test_inversion_defaults(monkeypatch, stub_study):
    print("opvert inversion configs/tt.toml: the four grid supplies and build/inversion/tt, locked by build")

    # record the locked folders instead of writing into build
    locked, checked = [], []
    monkeypatch.setattr(cli.lock, "take", lambda folder, *arguments, **keywords: locked.append(Path(folder)))
    monkeypatch.setattr(cli.lock, "writable", lambda folder, *arguments, **keywords: checked.append(Path(folder)))

    assert cli.main(["inversion", "configs/tt.toml"]) == cli.EXIT_SAME
    call = stub_study[0]
    assert call["supplies"] == model.GRID_SUPPLIES == (1.40, 1.60, 1.80, 1.95)
    assert call["out_dir"] == Path("build/inversion/tt")
    assert (call["extrapolated"], call["jobs"]) == ((), None)
    assert RUN_NAME.fullmatch(call["run_name"]).group("command") == "opvert inversion configs/tt.toml"
    assert (locked, checked) == ([Path("build")], [Path("build/inversion")])


def test_inversion_without_cases_is_an_error(tmp_path, monkeypatch, stub_study):
    print("opvert inversion exits 2 when the study returns no case")
    monkeypatch.setattr(study, "run_study", lambda *arguments, **keywords: [])
    assert cli.main(["inversion", "configs/tt.toml", "--out", str(tmp_path / "out")]) == cli.EXIT_ERROR


# run name

def stand_in_git(returncode=0, stdout="", error=None):
    def fake(command, **keywords):
        assert command[:2] == ["git", "describe"]
        if error:
            raise error
        return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")
    return fake


@pytest.mark.parametrize("git", [
    stand_in_git(error=FileNotFoundError(2, "No such file or directory", "git")),
    stand_in_git(error=PermissionError(13, "Permission denied", "git")),
    stand_in_git(error=subprocess.TimeoutExpired(["git", "describe"], 30)),
    stand_in_git(returncode=128, stdout=""),
    stand_in_git(returncode=128, stdout="abc1234\n"),
    stand_in_git(returncode=0, stdout="\n"),
], ids=["git missing", "git not executable", "git hangs", "not a checkout", "failing with output", "empty output"])
def test_run_name_outside_a_checkout(monkeypatch, git):
    print("run_name without a usable git describe says outside a git checkout")
    monkeypatch.setattr(cli.subprocess, "run", git)
    assert cli.run_name("opvert inversion configs/tt.toml") == "`opvert inversion configs/tt.toml` outside a git checkout"


def test_run_name_at_a_commit(monkeypatch):
    print("run_name names the commit that git describe gives")
    monkeypatch.setattr(cli.subprocess, "run", stand_in_git(stdout="6f88f48-dirty\n"))
    assert cli.run_name("opvert inversion configs/tt.toml") == "`opvert inversion configs/tt.toml` at commit 6f88f48-dirty"


# lock of an out folder outside build

def held_by_another(path):
    # try the lock as a second run would
    if not path.exists():
        return False
    with open(path, "a+") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def test_out_folder_stays_locked_during_the_run(tmp_path, monkeypatch, capsys, no_run, no_build_run):
    print("opvert inversion --out outside build keeps its folder locked while the device watch and sweep run")
    monkeypatch.chdir(ROOT)
    out_dir = tmp_path / "out"
    (out_dir).mkdir()
    (out_dir / "report.md").write_text("earlier report\n")
    seen = {}

    def watch(config, folder):
        seen["watch"] = held_by_another(out_dir / lock.LOCK_NAME)
        return type("WatchResult", (), {"devices": []})()

    def measure(*arguments, **keywords):
        seen["measure"] = held_by_another(out_dir / lock.LOCK_NAME)
        raise run.SweepRunError("made-up failure after the lock check")

    monkeypatch.setattr("opvert.devices.watch.run_watch", watch)
    monkeypatch.setattr("opvert.inversion.run.measure", measure)
    assert cli.main(["inversion", "configs/tt.toml", "--supply", "1.8", "--out", str(out_dir)]) == cli.EXIT_ERROR
    assert "made-up failure after the lock check" in capsys.readouterr().err
    assert seen == {"watch": True, "measure": True}
