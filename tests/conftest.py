"""Shared test fixtures"""

import pytest


@pytest.fixture
def model_library(tmp_path):
    # write a small model library holding the given sections and nothing else
    def write(*sections):
        path = tmp_path / "models.lib.spice"
        lines = ["* small model library"]
        for section in sections:
            lines += [f".lib {section}", f".endl {section}"]
        path.write_text("\n".join(lines) + "\n")
        return path
    return write


class RunStarted(RuntimeError):
    """A simulation started where a refusal was expected."""


def refuse(*arguments, **keywords):
    raise RunStarted("an extraction or simulation started")


@pytest.fixture
def no_run(monkeypatch):
    # make every sweep or ngspice call fail loudly
    monkeypatch.setattr("opvert.spice.run_ngspice", refuse)
    monkeypatch.setattr("opvert.devices.watch.run_watch", refuse)


@pytest.fixture
def no_build_run(monkeypatch):
    # make extraction, ngspice sessions and worker pools fail loudly
    monkeypatch.setattr("opvert.cells.build.geometries.extract", refuse)
    monkeypatch.setattr("opvert.cells.build.NgspiceSession", refuse)
    monkeypatch.setattr("opvert.cells.build.ProcessPoolExecutor", refuse)
    monkeypatch.setattr("opvert.spice.run_ngspice", refuse)
