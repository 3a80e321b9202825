"""Kit conventions reader"""

import time
from dataclasses import replace
from pathlib import Path

import pytest

from opvert.cells import kit
from opvert.cells.corners import KIT_CORNERS, parse_corner
from opvert.cells.model import KitCornerHeader, OperatingConditions

CASES = Path(__file__).resolve().parent / "cases" / "kit"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "kit"
PREFIX = "sky130_fd_sc_hd__"
INPUTISO1P = PREFIX + "lpflow_inputiso1p_1"
CLKBUFKAPWR = PREFIX + "lpflow_clkbufkapwr_8"


def written_header(corner_name):
    # build a header from the corner as the writer does
    corner = parse_corner(corner_name)
    supplies = {"KAPWR": corner.vdd, "VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    return KitCornerHeader(
        name=corner.name,
        nom_process=1.0,
        nom_temperature=corner.temperature,
        nom_voltage=corner.vdd,
        voltage_map=supplies,
        operating_conditions=OperatingConditions(corner.name, 1.0, corner.temperature, corner.vdd),
    )


def edited_case(tmp_path, name, old, new):
    # write a copy of a kit excerpt with one edit
    text = (FIXTURES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_kit_files_present():
    print("the kit's Liberty of every shipped corner and its LEF are present under PDK_ROOT")
    for corner_name in KIT_CORNERS:
        assert kit.kit_liberty_path(corner_name).is_file()
    assert kit.kit_lef_path().is_file()


def test_conventions_of_tt():
    print(f"conventions of {kit.CONVENTIONS_CORNER}: thresholds, units, slew derate, driver waveform")
    conventions = kit.read_conventions()
    assert conventions.thresholds == {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    }
    assert conventions.slew_derate_from_library == 1.0
    assert conventions.time_unit == "1ns"
    assert conventions.voltage_unit == "1V"
    assert conventions.current_unit == "1mA"
    assert conventions.leakage_power_unit == "1nW"
    assert conventions.pulling_resistance_unit == "1kohm"
    assert conventions.capacitive_load_unit == (1.0, "pf")
    assert conventions.delay_model == "table_lookup"
    assert conventions.driver_waveform == "ramp"


def test_conventions_alike_in_every_kit_corner():
    print(f"conventions of all {len(KIT_CORNERS)} kit corners equal those of {kit.CONVENTIONS_CORNER}")
    reference = kit.read_conventions()
    differing = [name for name in KIT_CORNERS if kit.read_conventions(kit.kit_liberty_path(name)) != reference]
    assert differing == []


def test_backup_power_cell():
    print("clkbufkapwr_8: KAPWR is backup power and supplies both pins, the cell is always on")
    cell = kit.read_cell(CLKBUFKAPWR)
    pg_types = {pin.name: pin.pg_type for pin in cell.pg_pins}
    assert pg_types["KAPWR"] == "backup_power"
    assert pg_types["VPWR"] == "primary_power"
    assert [pin.name for pin in cell.pg_pins] == ["KAPWR", "VGND", "VNB", "VPB", "VPWR"]
    assert cell.always_on is True
    assert cell.is_isolation_cell is None
    assert cell.pin("X").related_power_pin == "KAPWR"
    assert cell.pin("X").power_down_function == "(!KAPWR+VGND)"
    assert cell.pin("A").related_power_pin == "KAPWR"
    assert cell.pin("A").clock is False
    assert [pin.name for pin in cell.inputs] == ["A"]


def test_isolation_cell():
    print("inputiso1p_1: isolation cell with A as data pin and SLEEP as enable pin")
    cell = kit.read_cell(INPUTISO1P)
    assert cell.is_isolation_cell is True
    assert cell.always_on is None
    assert cell.cell_footprint == "sky130_fd_sc_hd__inputiso1p"
    assert cell.pin("A").isolation_cell_data_pin is True
    assert cell.pin("A").isolation_cell_enable_pin is None
    assert cell.pin("SLEEP").isolation_cell_enable_pin is True
    assert cell.pin("X").function == "(A) | (SLEEP)"
    assert cell.driver_waveform_rise == "ramp"
    assert cell.driver_waveform_fall == "ramp"


def test_area_from_lef():
    print("inputiso1p_1 area from the LEF equals its SIZE 2.300 BY 2.720")
    cell = kit.read_cell(INPUTISO1P)
    assert cell.area == round(2.300 * 2.720, 6)


def test_cell_case_reads_as_kit():
    print("the cut inputiso1p_1 case files read the same as the kit's Liberty and LEF")
    case = kit.read_cell(INPUTISO1P, FIXTURES / "cell_inputiso1p_1.lib", FIXTURES / "inputiso1p_1.lef")
    assert case == kit.read_cell(INPUTISO1P)


def test_header_of_slow_corner():
    print("header of ss_n40C_1v76: nominal values and operating conditions")
    header = kit.read_corner_header("ss_n40C_1v76")
    assert header.nom_voltage == 1.76
    assert header.nom_temperature == -40.0
    assert header.nom_process == 1.0
    assert header.operating_conditions.name == "ss_n40C_1v76"
    assert header.operating_conditions.voltage == 1.76
    assert header.operating_conditions.temperature == -40.0
    assert header.voltage_map["KAPWR"] == 1.76
    assert header.voltage_map["VGND"] == 0.0
    assert "LOWLVPWR" in header.voltage_map


def test_written_header_agrees():
    print("a header written from ss_n40C_1v76 agrees with the kit's")
    corner = parse_corner("ss_n40C_1v76")
    assert kit.check_corner_header(corner, written_header(corner.name)) == []


def test_written_supply_off():
    print("a written VPWR of 1.77 V against the kit's 1.76 V is one disagreement")
    corner = parse_corner("ss_n40C_1v76")
    written = written_header(corner.name)
    written = replace(written, voltage_map={**written.voltage_map, "VPWR": 1.77})
    lines = kit.check_corner_header(corner, written)
    print(f"  {lines}")
    assert len(lines) == 1
    assert "voltage_map VPWR" in lines[0]


@pytest.mark.parametrize("offset, count", [(2e-9, 1), (-2e-9, 1), (0.5e-9, 0), (-0.5e-9, 0)])
def test_written_temperature_near_tolerance(offset, count):
    print(f"a written nom_temperature off by {offset:g} C gives {count} disagreement")
    corner = parse_corner("ss_n40C_1v76")
    written = replace(written_header(corner.name), nom_temperature=-40.0 + offset)
    assert len(kit.check_corner_header(corner, written)) == count


def test_written_supply_unknown_to_kit():
    print("a written voltage_map entry the kit lacks is a disagreement")
    corner = parse_corner("tt_025C_1v80")
    written = written_header(corner.name)
    written = replace(written, voltage_map={**written.voltage_map, "NOKIT_POWER": 1.8})
    lines = kit.check_corner_header(corner, written)
    assert len(lines) == 1
    assert "NOKIT_POWER" in lines[0]


def test_written_operating_conditions_name_off():
    print("operating_conditions written under another corner's name is a disagreement")
    corner = parse_corner("tt_025C_1v80")
    written = written_header(corner.name)
    conditions = replace(written.operating_conditions, name="tt_100C_1v80")
    lines = kit.check_corner_header(corner, replace(written, operating_conditions=conditions))
    assert len(lines) == 1
    assert "operating_conditions" in lines[0]


def test_unshipped_corner():
    print("tt_n40C_1v40 has no kit Liberty, so there is nothing to check its header against")
    corner = parse_corner("tt_n40C_1v40")
    assert kit.check_corner_header(corner, written_header(corner.name)) == []
    with pytest.raises(kit.UnshippedKitCorner):
        kit.kit_liberty_path(corner.name)


def test_missing_kit_files(monkeypatch, tmp_path):
    print("an empty PDK_ROOT and an unset PDK_ROOT are missing kit files")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.MissingKitFile):
        kit.kit_liberty_path("tt_025C_1v80")
    with pytest.raises(kit.MissingKitFile):
        kit.read_cell(INPUTISO1P, FIXTURES / "cell_inputiso1p_1.lib")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.MissingKitFile, match="PDK_ROOT"):
        kit.read_conventions()
    with pytest.raises(kit.MissingKitFile):
        kit.read_conventions(CASES / "header_absent.lib")


def test_header_case_reads_as_kit():
    print("the cut tt_025C_1v80 header case reads the same as the kit's header")
    case = FIXTURES / "header_tt_025C_1v80.lib"
    assert kit.read_conventions(case) == kit.read_conventions()
    assert kit.read_corner_header("tt_025C_1v80", case) == kit.read_corner_header("tt_025C_1v80")


def test_header_without_slew_derate():
    print("a header without slew_derate_from_library names it as missing from the header")
    with pytest.raises(kit.MissingKitAttribute, match="slew_derate_from_library is missing from the header") as caught:
        kit.read_conventions(CASES / "header_no_slew_derate.lib")
    assert caught.value.attribute == "slew_derate_from_library"


def test_header_with_unclosed_brace():
    print("a header whose operating_conditions group is never closed is garbled")
    with pytest.raises(kit.GarbledKitText, match="unclosed"):
        kit.read_conventions(CASES / "header_unclosed_brace.lib")


@pytest.mark.parametrize("old, new, words", [
    ("nom_voltage : 1.8000000000;", "nom_voltage 1.8000000000;", "liberty-parser"),
    ('voltage_map("VPWR", 1.8000000000);', 'voltage_map("VPWR");', "not a name and a voltage"),
    ("nom_voltage : 1.8000000000;", "nom_voltage : high;", "not a number"),
    ("    }\n\n", "    }\n    }\n\n", "never opened"),
])
def test_garbled_header(tmp_path, old, new, words):
    print(f"a header with {new.strip()!r} is garbled ({words})")
    path = edited_case(tmp_path, "header_tt_025C_1v80.lib", old, new)
    with pytest.raises(kit.GarbledKitText, match=words):
        kit.read_corner_header("tt_025C_1v80", path)


def test_garbled_threshold(tmp_path):
    print("a threshold given as a word is garbled")
    path = edited_case(tmp_path, "header_tt_025C_1v80.lib",
                       "input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : fifty;")
    with pytest.raises(kit.GarbledKitText, match="input_threshold_pct_rise"):
        kit.read_conventions(path)


def test_header_attribute_twice(tmp_path):
    print("slew_derate_from_library given twice is refused")
    line = "slew_derate_from_library : 1.0000000000;"
    path = edited_case(tmp_path, "header_tt_025C_1v80.lib", line, f"{line}\n    {line}")
    with pytest.raises(kit.RepeatedKitAttribute, match="slew_derate_from_library"):
        kit.read_conventions(path)


def test_header_without_driver_waveform_name(tmp_path):
    print("a normalized_driver_waveform group without driver_waveform_name is refused")
    path = edited_case(tmp_path, "header_tt_025C_1v80.lib", '        driver_waveform_name : "ramp";\n', "")
    with pytest.raises(kit.MissingKitAttribute, match="driver_waveform_name is missing from normalized_driver_waveform"):
        kit.read_conventions(path)


def test_header_without_operating_conditions(tmp_path):
    print("a default_operating_conditions that names no operating_conditions group is refused")
    path = edited_case(tmp_path, "header_tt_025C_1v80.lib",
                       'default_operating_conditions : "tt_025C_1v80";', 'default_operating_conditions : "nokit";')
    with pytest.raises(kit.MissingKitAttribute, match="operating_conditions"):
        kit.read_corner_header("tt_025C_1v80", path)


def test_unknown_cell():
    print("nokit_cell is not in the kit's Liberty")
    with pytest.raises(kit.MissingKitCell):
        kit.read_cell("nokit_cell")


def test_unknown_macro():
    print("a cell the LEF case lacks has no area")
    with pytest.raises(kit.MissingKitCell, match="macro"):
        kit.read_area(CLKBUFKAPWR, FIXTURES / "inputiso1p_1.lef")


def test_pin_without_related_power_pin(tmp_path):
    print("pin X without related_power_pin is refused, naming the pin")
    path = edited_case(tmp_path, "cell_inputiso1p_1.lib",
                       '            related_power_pin : "VPWR";\n        }\n    }', "        }\n    }")
    with pytest.raises(kit.MissingKitAttribute, match="related_power_pin is missing from pin X of cell"):
        kit.read_cell(INPUTISO1P, path, FIXTURES / "inputiso1p_1.lef")


def test_cell_without_footprint(tmp_path):
    print("a cell without cell_footprint is refused, naming the cell")
    path = edited_case(tmp_path, "cell_inputiso1p_1.lib", '        cell_footprint : "sky130_fd_sc_hd__inputiso1p";\n', "")
    with pytest.raises(kit.MissingKitAttribute, match="cell_footprint is missing from cell"):
        kit.read_cell(INPUTISO1P, path, FIXTURES / "inputiso1p_1.lef")


def test_garbled_flag(tmp_path):
    print("is_isolation_cell given as yes is neither true nor false")
    path = edited_case(tmp_path, "cell_inputiso1p_1.lib", 'is_isolation_cell : "true";', 'is_isolation_cell : "yes";')
    with pytest.raises(kit.GarbledKitText, match="is_isolation_cell"):
        kit.read_cell(INPUTISO1P, path, FIXTURES / "inputiso1p_1.lef")


def test_unclosed_cell_group(tmp_path):
    print("a cell group that is never closed is garbled")
    path = tmp_path / "cell_unclosed.lib"
    path.write_text((FIXTURES / "cell_inputiso1p_1.lib").read_text().rstrip().removesuffix("}").rstrip().removesuffix("}"))
    with pytest.raises(kit.GarbledKitText, match="never closed"):
        kit.read_cell(INPUTISO1P, path, FIXTURES / "inputiso1p_1.lef")


@pytest.mark.parametrize("old, new, error", [
    ("  SIZE 2.300 BY 2.720 ;\n", "", kit.MissingKitAttribute),
    ("SIZE 2.300 BY 2.720 ;", "SIZE 2.300 2.720 ;", kit.GarbledKitText),
    ("SIZE 2.300 BY 2.720 ;", "SIZE 2.300 BY wide ;", kit.GarbledKitText),
    ("END sky130_fd_sc_hd__lpflow_inputiso1p_1\n", "", kit.GarbledKitText),
])
def test_garbled_lef(tmp_path, old, new, error):
    print(f"a LEF macro with {old.strip()!r} changed to {new.strip()!r} gives {error.__name__}")
    path = edited_case(tmp_path, "inputiso1p_1.lef", old, new)
    with pytest.raises(error):
        kit.read_area(INPUTISO1P, path)


def test_macro_twice_in_lef(tmp_path):
    print("a LEF that holds the inputiso1p_1 macro twice is refused")
    text = (FIXTURES / "inputiso1p_1.lef").read_text()
    macro = text.removesuffix("END LIBRARY\n")
    assert macro.startswith(f"MACRO {INPUTISO1P}\n") and macro.endswith(f"END {INPUTISO1P}\n")
    path = tmp_path / "inputiso1p_1.lef"
    path.write_text(macro + macro + "END LIBRARY\n")
    with pytest.raises(kit.RepeatedKitAttribute, match="2 times"):
        kit.read_area(INPUTISO1P, path)


def test_area_rounded_to_six_decimals(tmp_path):
    print("SIZE 0.1235 BY 2.345 gives an area of 0.2896075, rounded to 0.289608")
    path = edited_case(tmp_path, "inputiso1p_1.lef", "SIZE 2.300 BY 2.720 ;", "SIZE 0.1235 BY 2.345 ;")
    assert kit.read_area(INPUTISO1P, path) == 0.289608


def test_cell_cut_time():
    print("cut and parse one cell group from the kit's 13 MB Liberty")
    path = kit.kit_liberty_path(kit.CONVENTIONS_CORNER)
    start = time.perf_counter()
    kit.read_cell(INPUTISO1P, path)
    print(f"  read_cell {INPUTISO1P} took {time.perf_counter() - start:.3f} s")
