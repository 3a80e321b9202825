"""ngspice session in pipe mode"""

import os
import shutil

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


def test_missing_ngspice_stops(tmp_path, monkeypatch):
    print("a PATH with stdbuf and no ngspice stops the session at start-up")
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("stdbuf"), tools / "stdbuf")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(SessionError, match="exited with code 127"):
        NgspiceSession(DECK, tmp_path / "run", "rc")
