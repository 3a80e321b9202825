"""Configuration refusals"""

from pathlib import Path

import pytest

from opvert import cli
from opvert import config as configuration

REPOSITORY = Path(__file__).resolve().parent.parent
FIT = "[-40, -15, 0, 25, 55, 85, 100, 125]"
UNSEEN = "[-30, 10, 40, 70, 110]"


def toml(models, section="tt", fit=FIT, unseen=UNSEEN, extra=""):
    return (f'models = "{models}"\nsection = "{section}"\noptions = "klu method=gear reltol=1e-3"\n'
            f"vdd = 1.8\nfit_temperatures = {fit}\nunseen_temperatures = {unseen}\n{extra}")


def refused(tmp_path, capsys, text, *words):
    # run the devices command and expect a named ConfigError before any run
    path = tmp_path / "corner.toml"
    path.write_text(text)
    out = tmp_path / "out"
    assert cli.main(["devices", str(path), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert "ConfigError" in message
    for word in words:
        assert word in message
    assert not out.exists()


def test_tt_loads_with_its_values():
    config = configuration.load(REPOSITORY / "configs" / "tt.toml")
    assert config.name == "tt"
    assert config.section == "tt"
    assert config.options == "klu method=gear reltol=1e-3"
    assert config.vdd == 1.8
    assert config.fit_temperatures == (-40, -15, 0, 25, 55, 85, 100, 125)
    assert config.unseen_temperatures == (-30, 10, 40, 70, 110)
    assert config.extrapolated_temperatures == ()
    assert config.models.parts[-4:] == ("sky130A", "libs.tech", "combined", "sky130.lib.spice")


def test_pdk_root_unset(tmp_path, capsys, monkeypatch, no_run):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    text = (REPOSITORY / "configs" / "tt.toml").read_text()
    refused(tmp_path, capsys, text, "PDK_ROOT is not set")


def test_missing_model_file(tmp_path, capsys, no_run):
    models = tmp_path / "absent.lib.spice"
    refused(tmp_path, capsys, toml(models), str(models), "does not exist")


def test_wrong_kit(tmp_path, capsys, no_run):
    refused(tmp_path, capsys, toml("$PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice"),
            "nokit", "does not exist")


def test_section_not_in_file(tmp_path, capsys, model_library, no_run):
    models = model_library("tt")
    refused(tmp_path, capsys, toml(models, section="ss"), "section 'ss' is not a .lib section")


@pytest.mark.parametrize("section", ["tt_mm", "ff_mm", "mc"])
def test_mismatch_section_refused(tmp_path, capsys, model_library, no_run, section):
    models = model_library("tt", "tt_mm", "ff_mm", "mc")
    refused(tmp_path, capsys, toml(models, section=section), f"section '{section}'", "mismatch")


def test_garbled_toml(tmp_path, capsys, no_run):
    refused(tmp_path, capsys, 'section = "tt\nvdd = 1.8\n', "not valid TOML")


def test_unknown_key(tmp_path, capsys, model_library, no_run):
    models = model_library("tt")
    refused(tmp_path, capsys, toml(models, extra='corner = "tt"\n'), "unknown key corner")


def test_temperature_in_fit_and_unseen(tmp_path, capsys, model_library, no_run):
    models = model_library("tt")
    refused(tmp_path, capsys, toml(models, unseen="[-30, 10, 25, 70]"), "[25] C", "both")


@pytest.mark.parametrize("fit", ["[-41, -15, 0, 25, 55, 85, 100, 125]", "[-40, -15, 0, 25, 55, 85, 100, 126]"])
def test_fit_temperature_outside_kit_range(tmp_path, capsys, model_library, no_run, fit):
    models = model_library("tt")
    refused(tmp_path, capsys, toml(models, fit=fit), "fit_temperatures", "outside")


@pytest.mark.parametrize("extrapolated", ["[-40]", "[125]", "[60]"])
def test_extrapolated_temperature_inside_kit_range(tmp_path, capsys, model_library, no_run, extrapolated):
    models = model_library("tt")
    refused(tmp_path, capsys, toml(models, extra=f"extrapolated_temperatures = {extrapolated}\n"),
            "extrapolated_temperatures", "inside")


def test_small_library_loads(tmp_path, model_library):
    path = tmp_path / "corner.toml"
    path.write_text(toml(model_library("tt"), extra="extrapolated_temperatures = [-40.5, 125.5]\n"))
    config = configuration.load(path)
    assert config.temperatures[-2:] == (-40.5, 125.5)
    assert config.models_line() == f".lib {tmp_path / 'models.lib.spice'} tt"
