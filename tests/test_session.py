"""ngspice session in pipe mode"""

import os
import shutil
import signal

import pytest

from opvert.cells.session import NgspiceSession, SessionError

DECK = """* rc step for the session tests
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_batch_prints_measure(tmp_path):
    print("a batch of tran, meas and print returns the printed value, and the session reads the start-up mode")
    with NgspiceSession(DECK, tmp_path, "rc") as session:
        lines = session.run(["tran 1p 5n", "meas tran t50 when v(out)=0.5 rise=1", "print t50"])
    values = [line.split("=")[1] for line in lines if line.strip().startswith("t50 =")]
    # a 1 ns ramp into 1k and 1p crosses half the final value at 1.2345 ns
    assert len(values) == 1 and float(values[0]) == pytest.approx(1.2345e-9, rel=1e-3)


def test_error_in_batch_stops(tmp_path):
    print("a measure that finds no crossing is an error of its batch")
    with NgspiceSession(DECK, tmp_path, "rc") as session:
        with pytest.raises(SessionError, match="error in batch 2"):
            session.run(["tran 1p 5n", "meas tran late when v(out)=5 rise=1"])


def test_exit_during_batch_stops(tmp_path):
    print("ngspice leaving during a batch is an error, not an empty batch")
    with NgspiceSession(DECK, tmp_path, "rc") as session:
        with pytest.raises(SessionError, match="exited"):
            session.run(["quit"])


def test_quit_ngspice_reports_its_code_at_the_next_batch(tmp_path):
    print("a batch written to an ngspice that has quit reports its exit code")
    with NgspiceSession(DECK, tmp_path, "rc") as session:
        with pytest.raises(SessionError, match="exited with code 0 during batch 2"):
            session.run(["quit"])
        with pytest.raises(SessionError, match="ngspice exited with code 0 before batch 3"):
            session.run(["op"])


def test_killed_ngspice_is_reported_by_signal(tmp_path):
    print("an ngspice killed with SIGKILL is reported as killed, whether the write or the read finds it")
    with NgspiceSession(DECK, tmp_path, "rc") as session:
        os.kill(session.process.pid, signal.SIGKILL)
        with pytest.raises(SessionError, match=r"ngspice was killed by signal SIGKILL \(9\) (before|during) batch 2"):
            session.run(["tran 1p 5n"])


def test_reaped_ngspice_is_reported_before_the_batch(tmp_path):
    print("an ngspice killed and reaped before a batch is found by the write")
    with NgspiceSession(DECK, tmp_path, "rc") as session:
        os.kill(session.process.pid, signal.SIGKILL)
        session.process.wait()
        with pytest.raises(SessionError, match=r"ngspice was killed by signal SIGKILL \(9\) before batch 2"):
            session.run(["tran 1p 5n"])


def tools_path(tmp_path, names):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in names:
        os.symlink(shutil.which(name), tools / name)
    return str(tools)


def test_missing_ngspice_stops(tmp_path, monkeypatch):
    print("a PATH with stdbuf and no ngspice stops the session before it starts")
    monkeypatch.setenv("PATH", tools_path(tmp_path, ["stdbuf"]))
    with pytest.raises(SessionError, match="^ngspice is not on PATH$"):
        NgspiceSession(DECK, tmp_path / "run", "rc")
    assert not (tmp_path / "run" / "rc.log").exists()


def test_missing_stdbuf_stops(tmp_path, monkeypatch):
    print("a PATH with ngspice and no stdbuf stops the session before it starts")
    monkeypatch.setenv("PATH", tools_path(tmp_path, ["ngspice"]))
    with pytest.raises(SessionError, match="^stdbuf is not on PATH$"):
        NgspiceSession(DECK, tmp_path / "run", "rc")
    assert not (tmp_path / "run" / "rc.log").exists()
