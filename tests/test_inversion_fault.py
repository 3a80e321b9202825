"""The planted min-for-max fault of the inversion detector"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from opvert.inversion import detect, model

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "inversion_minimum.patch"


@pytest.fixture
def patched(tmp_path):
    # apply the patch to a copy of the detector and load the copy
    copy = tmp_path / "opvert" / "inversion"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "opvert" / "inversion" / "detect.py", copy / "detect.py")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("patched_detect", copy / "detect.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_patch_says_it_is_a_deliberate_test_bug():
    print(f"{PATCH.name} begins by saying it is a deliberate test bug")
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_patched_detector_moves_the_worst_case_of_a_monotonic_arc(patched):
    print("a delay that falls by 30 ps from -40 C to 125 C: worst -40 C resolved, and 125 C under the patch")
    celsius = np.array(model.SWEEP_TEMPERATURES)
    delays = 200.0 - 30.0 * (celsius + 40) / 165
    clean = detect.detect(celsius, delays, 0.05)
    faulty = patched.detect(celsius, delays, 0.05)
    assert (clean.worst_celsius, clean.worst_resolved) == (-40.0, True)
    assert faulty.worst_celsius == 125.0
    assert (faulty.kind, faulty.slope) == (clean.kind, clean.slope)
