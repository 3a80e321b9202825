"""Plain installation"""

import json
import os
import re
import shutil
import subprocess
import sys
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ("map.ys", "prove.ys", "wrapper.v")
SETUPTOOLS_WITH_WHEEL = (70, 1)

LISTING = """
import json
from pathlib import Path

import opvert
from opvert.cells import mapping

package = Path(opvert.__file__).resolve().parent
print(json.dumps({
    "mapping": str(Path(mapping.__file__).resolve()),
    "yosys_folder": str(mapping.YOSYS_FOLDER),
    "scripts": sorted(path.name for path in mapping.YOSYS_FOLDER.glob("*") if path.is_file()),
    "decks": sorted(path.name for path in (package / "decks").glob("*.sp")),
    "tables": sorted(path.name for path in package.glob("*.toml")),
}))
"""


def require_setuptools():
    # The build runs offline in this Python, so its own setuptools must write the wheel.
    # Version 70.1 is the first that does so without the wheel package.
    try:
        version = metadata.version("setuptools")
    except metadata.PackageNotFoundError:
        pytest.fail("setuptools is not installed in this Python (pip install -e '.[test]' installs it)")
    release = tuple(int(part) for part in re.findall(r"\d+", version)[:2])
    if release < SETUPTOOLS_WITH_WHEEL:
        pytest.fail(f"setuptools {version} cannot build a wheel offline, 70.1 or newer is needed "
                    "(pip install -e '.[test]' installs it)")


def copy_sources(folder):
    # Build from a copy, because pip leaves build/ and an egg-info in the folder it installs from.
    folder.mkdir()
    for path in ROOT.iterdir():
        if path.is_file():
            shutil.copy2(path, folder / path.name)
    shutil.copytree(ROOT / "opvert", folder / "opvert",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return folder


def install(source, target):
    # install offline without dependencies
    command = [sys.executable, "-m", "pip", "install", "--no-deps", "--no-build-isolation", "--no-index",
               "--no-cache-dir", "--disable-pip-version-check", "--target", str(target), str(source)]
    environment = dict(os.environ, PIP_ROOT_USER_ACTION="ignore")
    result = subprocess.run(command, cwd=source.parent, env=environment,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        output = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        pytest.fail(f"pip could not install {source} into {target} (exit {result.returncode}):\n{output}")


def listing(target, workdir):
    # list the installed data
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["PYTHONPATH"] = str(target)
    result = subprocess.run([sys.executable, "-c", LISTING], cwd=workdir, env=environment,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"the package installed in {target} could not be imported:\n{result.stderr}")
    try:
        return json.loads(result.stdout)
    except ValueError:
        pytest.fail(f"the listing of {target} could not be read:\n{result.stdout}")


def test_plain_install_holds_scripts_and_data(tmp_path):
    print("install a copy of the checkout with pip, not editable and without the network")
    require_setuptools()
    source = copy_sources(tmp_path / "source")
    target = (tmp_path / "site").resolve()
    install(source, target)

    print("  import opvert.cells.mapping from the install alone")
    found = listing(target, tmp_path)
    print(f"  YOSYS_FOLDER is {found['yosys_folder']}, holding {', '.join(found['scripts'])}")
    assert Path(found["mapping"]).is_relative_to(target)
    assert Path(found["yosys_folder"]) == target / "opvert" / "yosys"
    assert set(SCRIPTS) <= set(found["scripts"])
    assert found["scripts"] == sorted(path.name for path in (source / "opvert" / "yosys").iterdir())

    print(f"  the decks ({', '.join(found['decks'])}) and the tables ({', '.join(found['tables'])}) are installed")
    assert found["decks"] and found["decks"] == sorted(path.name for path in (source / "opvert" / "decks").glob("*.sp"))
    assert found["tables"] and found["tables"] == sorted(path.name for path in (source / "opvert").glob("*.toml"))


def test_install_without_script_data_lacks_scripts(tmp_path):
    print("a copy whose package data leaves out yosys/ installs without the scripts")
    require_setuptools()
    source = copy_sources(tmp_path / "source")

    # drop yosys/ from the package data
    project = source / "pyproject.toml"
    text = project.read_text()
    entries = re.search(r'^opvert = \[.*\]$', text, re.MULTILINE)
    assert entries and "yosys/" in entries.group(0)
    project.write_text(text.replace(entries.group(0), 'opvert = ["decks/*.sp", "*.toml"]'))
    target = (tmp_path / "site").resolve()
    install(source, target)

    found = listing(target, tmp_path)
    print(f"  YOSYS_FOLDER is {found['yosys_folder']}, holding {found['scripts']}")
    assert Path(found["mapping"]).is_relative_to(target)
    assert found["scripts"] == []


def test_garbled_project_fails_by_name(tmp_path):
    print("a copy with a garbled pyproject.toml fails the install by name")
    require_setuptools()
    source = copy_sources(tmp_path / "source")
    (source / "pyproject.toml").write_text("[project\nname = \n")
    with pytest.raises(pytest.fail.Exception, match="pip could not install"):
        install(source, tmp_path / "site")
    assert not (tmp_path / "site" / "opvert").exists()
