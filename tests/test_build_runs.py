"""Liberty build runs: a failed cell stops its corner at once, and a second run on one build folder is refused"""

import multiprocessing
import os
import signal
import subprocess
import time
from pathlib import Path

import pytest

from opvert import cli, lock
from opvert.cells import build, characterize
from opvert.cells.session import SessionError
from test_build import CELLS, StandInSession, sample_result, use_stand_ins

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "configs" / "tt.toml"
WAIT_POLLS = 3000
FAKE_PID = 40000


class SignalledStandIns:
    """Stand-ins that work across a fork: each session leaves a file, and a cell can wait for a release file."""

    def __init__(self, folder, failing=None, waiting=None, failing_vdd=None):
        self.folder = Path(folder)
        self.failing = failing
        self.failing_vdd = failing_vdd
        self.waiting = waiting
        (self.folder / "sessions").mkdir(parents=True)

    def session(self, deck, run_dir, name):
        cell = Path(run_dir).name
        (self.folder / "sessions" / cell).write_text("started\n")
        return NumberedSession(FAKE_PID + CELLS.index(cell))

    def characteriser(self, session, kit_cell, vdd, conventions, cell_range, options):
        return WaitingCharacteriser(kit_cell.name, vdd, self)


class StandInProcess:
    def __init__(self, pid):
        self.pid = pid


class NumberedSession(StandInSession):
    def __init__(self, pid):
        self.process = StandInProcess(pid)


class WaitingCharacteriser:
    def __init__(self, cell, vdd, stand_ins):
        self.cell = cell
        self.vdd = vdd
        self.stand_ins = stand_ins

    def run_corner(self, temperature, points=None):
        folder = self.stand_ins.folder
        if self.cell == self.stand_ins.failing and self.stand_ins.failing_vdd in (None, self.vdd):
            raise characterize.MeasurementFailed(f"stand-in: {self.cell} gave no delay at {temperature:g} C")
        if self.cell == self.stand_ins.waiting:
            (folder / "waiting").write_text(f"{os.getpid()}\n")
            for _ in range(WAIT_POLLS):
                if (folder / "ended").exists():
                    raise SessionError("stand-in ngspice killed by SIGKILL")
                if (folder / "release").exists():
                    break
                time.sleep(0.01)
            else:
                raise AssertionError("the stand-in was neither ended nor released")
        return sample_result(self.cell)


@pytest.fixture
def signalled(monkeypatch, tmp_path):
    return lambda **settings: use_stand_ins(monkeypatch, SignalledStandIns(tmp_path / "signals", **settings))


def started_sessions(stand_ins):
    return sorted(path.name for path in (stand_ins.folder / "sessions").iterdir())


def test_failed_cell_is_printed_at_once_and_stops_its_corner(tmp_path, signalled):
    print("one process at a time, the third cell failing: its failure is printed before its progress line, "
          "and the last two cells start no session")
    stand_ins = signalled(failing=CELLS[2])
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=printed.append, cells=CELLS)
    assert written == [] and len(failures) == 1 and failures[0].startswith(f"{CELLS[2]} tt_025C_1v80: MeasurementFailed")
    failed = printed.index(f"failed: {failures[0]}")
    progress = [number for number, line in enumerate(printed) if line.startswith("[3/5]")]
    assert progress and failed < progress[0]
    assert started_sessions(stand_ins) == sorted(CELLS[:3])
    assert sum("not started, another cell failed its corners" in line for line in printed) == 2
    assert "corner tt_025C_1v80 is not written: 1 of 5 cells failed, 2 stopped" in printed


def test_failed_cell_ends_the_running_ngspice_of_its_corner(tmp_path, signalled, monkeypatch):
    print("two processes at a time: the second cell fails while the first waits in ngspice; the first's ngspice "
          "is ended by its pid, and the last three cells start no session")
    stand_ins = signalled(failing=CELLS[1], waiting=CELLS[0])
    monkeypatch.setattr(build.os, "sched_getaffinity", lambda pid: {0, 1})
    ended = []

    def end_ngspice(pid):
        ended.append(pid)
        (stand_ins.folder / "ended").write_text(f"{pid}\n")
        return True
    monkeypatch.setattr(build, "end_ngspice", end_ngspice)
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80"], jobs=2, root=tmp_path, out=printed.append, cells=CELLS)
    assert written == []
    assert len(failures) == 1 and failures[0].startswith(f"{CELLS[1]} tt_025C_1v80: MeasurementFailed")
    assert ended == [FAKE_PID]
    assert started_sessions(stand_ins) == sorted(CELLS[:2])
    assert "corner tt_025C_1v80 is not written: 1 of 5 cells failed, 4 stopped" in printed
    assert not (tmp_path / build.STAGING_ROOT).exists()


def test_other_corner_of_the_run_is_placed(tmp_path, signalled, monkeypatch):
    print("two supplies at two processes at a time, the second cell failing at 1.8 V: the 1.6 V corner is placed")
    signalled(failing=CELLS[1], failing_vdd=1.8)
    monkeypatch.setattr(build.os, "sched_getaffinity", lambda pid: {0, 1})
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80", "tt_025C_1v60"], jobs=2, root=tmp_path,
                                    out=printed.append, cells=CELLS)
    assert [line.split(":")[0] for line in failures] == [f"{CELLS[1]} tt_025C_1v80"]
    assert sorted(path.parent.name for path in written) == ["tt_025C_1v60"] * len(CELLS)
    assert not (tmp_path / build.LIBRARY_ROOT / "tt_025C_1v80").exists()


def test_corner_is_counted_from_disk(tmp_path, signalled, monkeypatch):
    print("a cell's Liberty removed from the staging folder before placement: the corner is not placed")
    signalled()
    placed = build.staged_cells

    def one_removed(staged):
        next((staged / "lib").glob("*.lib")).unlink()
        return placed(staged)
    monkeypatch.setattr(build, "staged_cells", one_removed)
    printed = []
    written, failures = build.build(TT, ["tt_025C_1v80"], jobs=1, root=tmp_path, out=printed.append, cells=CELLS)
    assert written == [] and len(failures) == 1
    assert failures[0].startswith("corner tt_025C_1v80 is not written: 4 of 5 cells have their Liberty")
    assert not (tmp_path / build.LIBRARY_ROOT / "tt_025C_1v80").exists()


def first_run(root, stand_ins_folder):
    # the first opvert cells, in a forked process, waiting in its first cell until released
    os.chdir(root)
    os._exit(cli.main(["cells", str(TT), "--corner", "tt_100C_1v80"]))


def test_second_cells_run_is_refused_while_the_first_completes(tmp_path, signalled, monkeypatch, capsys):
    print("two opvert cells on one build folder: the second exits 2 naming the first's pid and removes nothing; "
          "the first places its whole corner")
    stand_ins = signalled(waiting=CELLS[0])
    real_build = build.build
    monkeypatch.setattr(cli.cell_build, "build",
                        lambda config, names, jobs: real_build(config, names, jobs=1, cells=CELLS))
    earlier = tmp_path / "build" / "lib" / "tt_025C_1v80" / "earlier.lib"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("library (earlier) { }\n")

    # start the first run and wait until it is characterising
    first = multiprocessing.get_context("fork").Process(target=first_run, args=(tmp_path, stand_ins.folder))
    first.start()
    try:
        for _ in range(WAIT_POLLS):
            if (stand_ins.folder / "waiting").exists():
                break
            time.sleep(0.01)
        assert (stand_ins.folder / "waiting").exists(), "the first run never reached its first cell"

        # the second run is refused with the first's id
        monkeypatch.chdir(tmp_path)
        monkeypatch.setattr(cli.cell_build, "build", lambda *arguments, **keywords: pytest.fail("second run built"))
        assert cli.main(["cells", str(TT), "--corner", "tt_100C_1v80"]) == 2
        error = capsys.readouterr().err
        assert "FolderLocked" in error and f"pid {first.pid}" in error
        assert earlier.exists()
    finally:
        (stand_ins.folder / "release").write_text("go\n")
        first.join(60)
    assert first.exitcode == 0
    placed = sorted(path.stem for path in (tmp_path / build.LIBRARY_ROOT / "tt_100C_1v80").glob("*.lib"))
    assert placed == sorted(CELLS)
    assert not (tmp_path / "build" / lock.LOCK_NAME).exists()


def test_end_ngspice_ends_only_an_ngspice(tmp_path):
    print("end_ngspice: a waiting ngspice is killed by its pid; a sleep and a finished process are left alone")
    spice = subprocess.Popen(["ngspice", "-p"], stdin=subprocess.PIPE, stdout=subprocess.DEVNULL,
                             stderr=subprocess.DEVNULL, cwd=tmp_path)
    other = subprocess.Popen(["sleep", "30"])
    gone = subprocess.Popen(["true"])
    gone.wait()
    try:
        assert build.end_ngspice(other.pid) is False
        assert other.poll() is None
        assert build.end_ngspice(gone.pid) is False
        assert build.end_ngspice(spice.pid) is True
        assert spice.wait(timeout=10) == -signal.SIGKILL
    finally:
        for process in (spice, other):
            if process.poll() is None:
                process.kill()
            process.wait()
