"""Configuration refusals"""

from pathlib import Path

import pytest

from opvert import cli
from opvert import config as configuration
from opvert.cells import corners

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
    assert cli.main(["devices", str(path), "--out", str(out)]) == 2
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


@pytest.mark.parametrize("options", ['"klu method=gear reltol=1e-3;"', '"klu method=(gear)"', '""', "3"])
def test_garbled_option_refused(tmp_path, capsys, model_library, no_run, options):
    text = toml(model_library("tt")).replace('"klu method=gear reltol=1e-3"', options)
    refused(tmp_path, capsys, text, "option")


@pytest.mark.parametrize("vdd, passes", [(1.5, True), (1.49, False), (1.4999, False), (1.95, True),
                                         (1.96, False), (1.9501, False), (1.0, False)])
def test_vdd_limits(tmp_path, model_library, vdd, passes):
    print(f"vdd = {vdd} against the checked supply range 1.50 V to 1.95 V")
    path = tmp_path / "corner.toml"
    path.write_text(toml(model_library("tt")).replace("vdd = 1.8", f"vdd = {vdd}"))
    if passes:
        assert configuration.load(path).vdd == vdd
        return
    with pytest.raises(configuration.ConfigError, match=f"vdd {vdd:g} V is outside the checked supply range "
                       "1.50 V to 1.95 V of the device watch") as refusal:
        configuration.load(path)
    assert configuration.SUPPLY_REASON in str(refusal.value)


@pytest.mark.parametrize("vdd", ["1.0", "1.49", "1.96"])
def test_vdd_outside_the_range_is_refused_before_any_run(tmp_path, capsys, model_library, no_run, vdd):
    print(f"opvert devices refuses vdd = {vdd} by name before the sweep")
    path = tmp_path / "corner.toml"
    path.write_text(toml(model_library("tt")).replace("vdd = 1.8", f"vdd = {vdd}"))
    out = tmp_path / "out"
    assert cli.main(["devices", str(path), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert f"ConfigError: vdd {float(vdd):g} V is outside the checked supply range 1.50 V to 1.95 V" in message
    assert not any((out / name).exists() for name in ("run", "coefficients.json", "summary.md"))


@pytest.mark.parametrize("text", ['"1.8"', "true", "nan", "inf", "[1.8]"])
def test_vdd_that_is_not_a_number_is_refused(tmp_path, model_library, text):
    print(f"vdd = {text} is not a number of volts")
    path = tmp_path / "corner.toml"
    path.write_text(toml(model_library("tt")).replace("vdd = 1.8", f"vdd = {text}"))
    with pytest.raises(configuration.ConfigError, match="is not a number of volts"):
        configuration.load(path)


def test_device_supply_range_lies_inside_the_corner_range():
    print("every supply the device watch takes is one a cell corner takes")
    assert corners.LOWEST_SUPPLY <= configuration.LOWEST_SUPPLY < configuration.HIGHEST_SUPPLY
    assert configuration.HIGHEST_SUPPLY == corners.HIGHEST_SUPPLY


@pytest.mark.parametrize("fit, passes", [("[-40, 0, 25, 125]", True), ("[-40, 25, 125]", False)])
def test_fit_needs_four_temperatures(tmp_path, model_library, fit, passes):
    path = tmp_path / "corner.toml"
    path.write_text(toml(model_library("tt"), fit=fit))
    if passes:
        assert len(configuration.load(path).fit_temperatures) == 4
        return
    with pytest.raises(configuration.ConfigError, match="at least 4"):
        configuration.load(path)


@pytest.mark.parametrize("unseen, words", [
    ("[]", "empty"),
    ("[10, 10]", "repeats"),
    ('["ten"]', "list of numbers"),
    ("[true]", "list of numbers"),
])
def test_garbled_unseen_list(tmp_path, capsys, model_library, no_run, unseen, words):
    refused(tmp_path, capsys, toml(model_library("tt"), unseen=unseen), words)


@pytest.mark.parametrize("name, section, options", [
    ("ss", "ss", "klu method=gear reltol=1e-3"),
    ("ff", "ff", "klu method=gear reltol=1e-3"),
    ("sf", "sf", "klu method=gear reltol=1e-3"),
    ("fs", "fs", "klu method=gear reltol=1e-3"),
    ("tt_trap", "tt", "klu method=trap reltol=1e-4"),
])
def test_corner_configurations_load(name, section, options):
    print(f"load configs/{name}.toml")
    config = configuration.load(REPOSITORY / "configs" / f"{name}.toml")
    assert (config.name, config.section, config.options) == (name, section, options)
    assert config.vdd == configuration.DEFAULTS["vdd"]
    assert config.fit_temperatures == tuple(configuration.DEFAULTS["fit_temperatures"])
    assert config.unseen_temperatures == tuple(configuration.DEFAULTS["unseen_temperatures"])
    assert config.models == configuration.expand_path(configuration.DEFAULTS["models"])


@pytest.mark.parametrize("options, words", [
    ("klu method=gear reltol=1e-3 maxord=2", "maxord=2"),
    ("klu sparse", "sparse"),
    ("klu method=euler", "method=euler"),
    ("klu method=gear reltol", "'reltol' needs a number"),
    ("klu method=gear reltol=abc", "'reltol=abc' needs a number"),
    ("klu method=gear itl1=1e2", "'itl1=1e2' needs a whole number"),
    ("klu method=gear reltol=1.23456789e-3", "0.00123457"),
    ("klu method=gear reltol=1e-3 reltol=1e-4", "reltol is given twice"),
])
def test_unverifiable_option_refused(tmp_path, capsys, model_library, no_run, options, words):
    print(f"refuse options '{options}' before any run")
    text = toml(model_library("tt")).replace("klu method=gear reltol=1e-3", options)
    refused(tmp_path, capsys, text, words)


def test_verifiable_options_accepted(tmp_path, model_library):
    print("accept every option that the read-back can verify")
    options = ("KLU method=trap reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-16 trtol=0.15 "
               "gmin=1e-13 itl1=200 itl2=100 itl4=20")
    path = tmp_path / "corner.toml"
    path.write_text(toml(model_library("tt")).replace("klu method=gear reltol=1e-3", options))
    assert configuration.load(path).options == options


@pytest.mark.parametrize("text", ["", "# a comment only\n", 'options = "klu method=gear reltol=1e-3"\n'],
                         ids=["empty", "comment only", "options only"])
def test_configuration_without_section_is_refused(tmp_path, capsys, no_run, text):
    print("a configuration file that names no section is refused, not run as tt under its own name")
    refused(tmp_path, capsys, text, "names no section")
