"""Build folder lock: one run at a time, a gone run's lock taken over, an unwritable folder refused"""

import subprocess
import sys
from pathlib import Path

import pytest

from opvert import cli, lock

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "configs" / "tt.toml"
HOLDER = """
import sys
from opvert import lock
lock.take(sys.argv[1], "opvert cells configs/tt.toml --corner tt_100C_1v80")
print("held", flush=True)
sys.stdin.readline()
if sys.argv[2] == "release":
    lock.release_all()
"""


@pytest.fixture
def holder():
    # a second process that takes the lock and holds it until its input ends
    started = []

    def start(folder, ending="release"):
        process = subprocess.Popen([sys.executable, "-c", HOLDER, str(folder), ending], cwd=ROOT,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
        assert process.stdout.readline().strip() == "held"
        started.append(process)
        return process

    yield start
    for process in started:
        if process.poll() is None:
            process.kill()
        process.wait()


def finish(process):
    process.stdin.close()
    assert process.wait() == 0


def test_second_run_is_refused_with_the_other_runs_id(tmp_path, holder):
    print("a folder locked by another process: the second take is refused with its pid and command line")
    other = holder(tmp_path / "build")
    with pytest.raises(lock.FolderLocked) as refusal:
        lock.take(tmp_path / "build", "opvert devices configs/tt.toml")
    assert f"pid {other.pid}" in str(refusal.value)
    assert "opvert cells configs/tt.toml --corner tt_100C_1v80" in str(refusal.value)
    finish(other)


def test_released_lock_is_taken_without_a_report(tmp_path, holder):
    print("a lock released by its run leaves no file, and the next run takes it without a report")
    finish(holder(tmp_path / "build"))
    assert not (tmp_path / "build" / lock.LOCK_NAME).exists()
    reports = []
    try:
        lock.take(tmp_path / "build", "opvert devices configs/tt.toml", out=reports.append)
        assert (tmp_path / "build" / lock.LOCK_NAME).read_text().startswith(f"pid {lock.os.getpid()}\n")
    finally:
        lock.release_all()
    assert reports == []


def test_lock_of_a_gone_run_is_reported_and_taken_over(tmp_path, holder):
    print("a run that ended without releasing its lock: the next run reports its pid and takes the lock over")
    other = holder(tmp_path / "build", ending="keep")
    finish(other)
    reports = []
    try:
        lock.take(tmp_path / "build", "opvert devices configs/tt.toml", out=reports.append)
        text = (tmp_path / "build" / lock.LOCK_NAME).read_text()
    finally:
        lock.release_all()
    assert len(reports) == 1 and f"pid {other.pid}" in reports[0] and "which is gone" in reports[0]
    assert text == f"pid {lock.os.getpid()}\ncommand opvert devices configs/tt.toml\n"


def test_lock_in_a_folder_that_is_a_file_is_refused(tmp_path):
    print("a build folder that is a file: the lock is refused by name")
    (tmp_path / "build").write_text("not a folder\n")
    with pytest.raises(lock.FolderNotWritable, match="build cannot be written"):
        lock.take(tmp_path / "build")
    assert lock.held == {}


@pytest.mark.parametrize("arguments", [
    ["cells", str(TT), "--corner", "tt_100C_1v80"],
    ["devices", str(TT)],
    ["map", "--corner", "tt_100C_1v80"],
    ["baseline", str(TT)],
    ["compare", str(TT), "baseline/tt/devices.txt"],
], ids=["cells", "devices", "map", "baseline", "compare"])
def test_commands_refuse_a_locked_build_folder(tmp_path, monkeypatch, capsys, holder, no_run, no_build_run,
                                               arguments):
    print(f"opvert {arguments[0]} while another run holds build/: exit 2 with the other run's pid, nothing removed")
    monkeypatch.chdir(tmp_path)
    earlier = tmp_path / "build" / "lib" / "tt_100C_1v80" / "earlier.lib"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("library (earlier) { }\n")
    other = holder(tmp_path / "build")
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert "FolderLocked" in error and f"pid {other.pid}" in error
    assert earlier.exists()
    finish(other)


def test_compare_of_two_stored_sides_takes_no_lock(tmp_path, monkeypatch, holder):
    print("opvert compare of two stored baselines writes nothing, so it runs while another run holds build/")
    monkeypatch.chdir(tmp_path)
    other = holder(tmp_path / "build")
    stored = str(ROOT / "baseline" / "tt" / "devices.txt")
    assert cli.main(["compare", stored, stored]) == 0
    finish(other)


@pytest.mark.parametrize("arguments, blocked", [
    (["devices", str(TT)], "build/devices"),
    (["cells", str(TT), "--corner", "tt_100C_1v80"], "build/lib"),
    (["compare", str(TT), str(ROOT / "baseline" / "tt" / "devices.txt")], "build/compare"),
], ids=["devices", "cells", "compare"])
def test_unwritable_output_folder_is_refused_before_any_run(tmp_path, monkeypatch, capsys, no_run, no_build_run,
                                                            arguments, blocked):
    print(f"opvert {arguments[0]} with {blocked} a file: refused by name with exit 2 before any simulation")
    monkeypatch.chdir(tmp_path)
    (tmp_path / blocked).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocked).write_text("not a folder\n")
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert "FolderNotWritable" in error and blocked in error
    assert not (tmp_path / "build" / lock.LOCK_NAME).exists()


SILENT_HOLDER = """
import fcntl, sys
handle = open(sys.argv[1], "a+")
fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
print("held", flush=True)
sys.stdin.readline()
"""


def test_holder_that_wrote_no_id_is_refused_as_unknown(tmp_path):
    print("a lock held by a process that wrote no id: refused, naming the holder as unknown")
    (tmp_path / "build").mkdir()
    other = subprocess.Popen([sys.executable, "-c", SILENT_HOLDER, str(tmp_path / "build" / lock.LOCK_NAME)],
                             stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert other.stdout.readline().strip() == "held"
        with pytest.raises(lock.FolderLocked, match=r"pid unknown \(no command line\)"):
            lock.take(tmp_path / "build", "opvert devices configs/tt.toml")
    finally:
        other.stdin.close()
        other.wait()
    assert lock.held == {}


def test_lock_replaced_at_every_attempt_is_refused(tmp_path, monkeypatch):
    print(f"a lock file replaced under every one of {lock.TAKE_ATTEMPTS} attempts: refused by name, nothing held")
    real_stat = lock.os.stat
    inodes = iter(range(10**6, 10**7))

    def replaced(path, *arguments, **keywords):
        found = real_stat(path, *arguments, **keywords)
        if Path(path).name != lock.LOCK_NAME:
            return found
        return lock.os.stat_result((found.st_mode, next(inodes), *tuple(found)[2:]))
    monkeypatch.setattr(lock.os, "stat", replaced)
    with pytest.raises(lock.FolderLocked, match=f"replaced {lock.TAKE_ATTEMPTS} times"):
        lock.take(tmp_path / "build", "opvert devices configs/tt.toml")
    assert lock.held == {}


def test_lock_taken_at_the_last_attempt(tmp_path, monkeypatch):
    print(f"a lock file replaced under the first {lock.TAKE_ATTEMPTS - 1} attempts: taken at the last")
    real_stat = lock.os.stat
    replacements = iter(range(lock.TAKE_ATTEMPTS - 1))

    def replaced(path, *arguments, **keywords):
        found = real_stat(path, *arguments, **keywords)
        if Path(path).name != lock.LOCK_NAME or next(replacements, None) is None:
            return found
        return lock.os.stat_result((found.st_mode, found.st_ino + 1, *tuple(found)[2:]))
    monkeypatch.setattr(lock.os, "stat", replaced)
    try:
        lock.take(tmp_path / "build", "opvert devices configs/tt.toml")
        assert len(lock.held) == 1
    finally:
        lock.release_all()


def test_devices_with_out_elsewhere_runs_beside_a_locked_build_folder(tmp_path, monkeypatch, capsys, holder, no_run):
    print("opvert devices --out outside build/ while another run holds build/: it locks its own folder and runs")
    monkeypatch.chdir(tmp_path)
    other = holder(tmp_path / "build")
    assert cli.main(["devices", str(TT), "--out", str(tmp_path / "elsewhere")]) == 2
    error = capsys.readouterr().err
    assert "FolderLocked" not in error and "an extraction or simulation started" in error
    assert not (tmp_path / "elsewhere" / lock.LOCK_NAME).exists()
    finish(other)
