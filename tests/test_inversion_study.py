"""Inversion study"""

import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from opvert import config as configuration
from opvert.baseline import read_devices
from opvert.cells import kit
from opvert.cells.model import PgPin
from opvert.devices.sweep import Device
from opvert.inversion import model, predict, report, run, stages, study
from opvert.inversion.model import NONE, PEAK, TURNS, Detection, Turn
from opvert.inversion.stages import StageError, Transistor

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
CONFIG = configuration.load(ROOT / "configs" / "tt.toml")
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
NETLIST = EXTRACTED / f"{CELL}.spice"
RISE, FALL = (CELL, "A-Y", "rise"), (CELL, "A-Y", "fall")
PFET_LABEL, NFET_LABEL = "pfet_01v8_hvt 1/0.15", "nfet_01v8 0.42/0.15"
SUPPLIES = model.GRID_SUPPLIES
REPEATABILITY = {1.40: 0.10, 1.60: 0.12, 1.80: 0.14, 1.95: 0.16}
EXTRAPOLATED = (-55.0, 150.0)
PS = 1e-12
INPUT_S = 1e-9

# The pfet_01v8_hvt 1/0.15 fit of baseline/tt/devices.txt at 1.80 V (T in K, P = P300 + a1 ln(300/T) + a2 (1 - T/300)):
#   -40 C: T = 233.15, ln(300/T) = 0.2521005, 1 - T/300 = 0.2228333
#     VTH = -0.859 - 0.1542 (0.2521005) - 0.4192 (0.2228333) = -0.9912856, overdrive 1.8 - 0.9912856 = 0.8087144
#     mu0 = 51.17 + 84 (0.2521005) - 41.92 (0.2228333) = 63.005265
#     theta = 0.07907 + 1.172 (0.2521005) - 0.8378 (0.2228333) = 0.1878420
#     IDsat = 63.005265 / (1 + 0.1878420 x 0.8087144) x 0.8087144^2 = 63.005265 / 1.1519105 x 0.6540189 = 35.772429
#   25 C: T = 298.15, ln(300/T) = 0.0061858, 1 - T/300 = 0.0061667
#     VTH = -0.859 - 0.1542 (0.0061858) - 0.4192 (0.0061667) = -0.8625389, overdrive 0.9374611
#     mu0 = 51.17 + 84 (0.0061858) - 41.92 (0.0061667) = 51.431097
#     theta = 0.07907 + 1.172 (0.0061858) - 0.8378 (0.0061667) = 0.0811533
#     IDsat = 51.431097 / (1 + 0.0811533 x 0.9374611) x 0.9374611^2 = 51.431097 / 1.0760780 x 0.8788333 = 42.003794
# One stage of weight 1, so the rise delay at -40 C is 40 ps x R(-40 C) / R(25 C) = 40 ps x 42.003794 / 35.772429
# = 40 ps x 1.1741946 = 46.967785 ps.
RISE_1V80_COLD_PS = 46.967785
RISE_RATIO_1V80 = RISE_1V80_COLD_PS / 40.0


def base_ps(vdd):
    # 40 ps at 1.80 V, slower at the lower supplies
    return 40.0 + 20.0 * (1.80 - vdd)


def made_up_delay(edge, vdd, celsius):
    # rise slower cold, fall with a peak at 60 C except slower hot at 1.95 V
    if edge == "rise":
        return base_ps(vdd) - 0.05 * (celsius - 25.0)
    if vdd == 1.95:
        return base_ps(vdd) + 10.0 + 0.05 * (celsius - 25.0)
    return base_ps(vdd) + 10.0 - 0.002 * (celsius - 60.0) ** 2


def crossing_record(edge, vdd, output_edge=None):
    # the input crosses at 1 ns and the output one 25 C delay later
    delay = made_up_delay(edge, vdd, 25.0)
    into = "fall" if edge == "rise" else "rise"
    return {"delay_ps": delay, "nets": {"A": (INPUT_S, into), "Y": (INPUT_S + delay * PS, output_edge or edge)}}


def stand_in_sweep(supplies=SUPPLIES):
    swept = run.SweepSet("tt", "configs/tt.toml", 1.8, tuple(supplies), model.SWEEP_TEMPERATURES,
                         {(CELL, "A-Y"): (0.15, 0.01)})
    for key in (RISE, FALL):
        edge = key[2]
        swept.delays[key] = {vdd: tuple(made_up_delay(edge, vdd, t) for t in model.SWEEP_TEMPERATURES)
                             for vdd in supplies}
        swept.repeatability[key] = {vdd: REPEATABILITY.get(vdd, 0.1) for vdd in supplies}
        swept.crossings[key] = {vdd: crossing_record(edge, vdd) for vdd in supplies}
        swept.extrapolated[key] = {vdd: {t: made_up_delay(edge, vdd, t) for t in EXTRAPOLATED} for vdd in supplies}
    swept.netlists[CELL] = str(NETLIST)
    swept.outputs[CELL] = "Y"
    swept.cpu[CELL] = 12.5
    return swept


@pytest.fixture(scope="module")
def fits():
    # read VTH, mu0 and theta of every committed device fit
    devices = read_devices(ROOT / "baseline" / "tt" / "devices.txt").devices
    return {label: {name: found[name] for name in predict.PARAMETERS} for label, found in devices.items()}


@pytest.fixture(scope="module")
def kit_cells():
    return {name: kit.read_cell(name) for name in (CELL, BUFFER, ISOLATION)}


@pytest.fixture(scope="module")
def transistors():
    return stages.read_transistors(NETLIST, CELL)


def made_up_kit_cell(*pins):
    return SimpleNamespace(name="made_up_cell", pg_pins=tuple(PgPin(name, pg_type, name) for name, pg_type in pins))


def extra_pfet(source):
    return Transistor("X5", "Y", "A", source, "VPB", Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15))


def extra_nfet(source):
    return Transistor("X6", "Y", "A", source, "VNB", Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15))


# rails

@pytest.mark.parametrize("cell, power", [(ISOLATION, "VPWR"), (BUFFER, "KAPWR"), (CELL, "KAPWR")])
def test_rails_of_kit_cells(kit_cells, cell, power):
    print(f"rails of {cell}: {power} and VGND from its extracted netlist and the kit's pg pins")
    found = stages.read_transistors(EXTRACTED / f"{cell}.spice", cell)
    assert study.rails(found, kit_cells[cell]) == (power, "VGND")


@pytest.mark.parametrize("extra, pins, words", [
    ([extra_pfet("VPWR")], (("KAPWR", "backup_power"), ("VPWR", "primary_power"), ("VGND", "primary_ground")),
     "power pins ['KAPWR', 'VPWR'] and ground pins ['VGND']"),
    ([], (("VPWR", "primary_power"), ("VGND", "primary_ground")), "power pins none and ground pins ['VGND']"),
    ([extra_nfet("VSS")], (("KAPWR", "backup_power"), ("VGND", "primary_ground"), ("VSS", "primary_ground")),
     "power pins ['KAPWR'] and ground pins ['VGND', 'VSS']"),
    ([], (("KAPWR", "backup_power"), ("VSS", "primary_ground")), "power pins ['KAPWR'] and ground pins none"),
], ids=["two power", "no power", "two ground", "no ground"])
def test_rails_refuses_other_than_one_of_each(transistors, extra, pins, words):
    print(f"rails refuses a made-up kit cell whose channels reach {words}")
    with pytest.raises(StageError, match=re.escape(f"made_up_cell: the channels reach {words}, where one of each "
                                                   f"is needed")):
        study.rails(list(transistors) + extra, made_up_kit_cell(*pins))


def test_rails_skip_a_bulk_pin(transistors):
    print("a power pin that only a bulk reaches (VPB, nwell) is no rail")
    pins = (("KAPWR", "backup_power"), ("VPB", "nwell"), ("VGND", "primary_ground"))
    assert study.rails(transistors, made_up_kit_cell(*pins)) == ("KAPWR", "VGND")


# device fits

def test_device_fits_keep_vth_mu0_and_theta():
    print("device_fits keeps VTH, mu0 and theta by device label and leaves the other fits out")
    first = SimpleNamespace(device=Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
                            fits={"vth": "v", "ss": "s", "mu0": "m", "theta": "t"})
    second = SimpleNamespace(device=Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15), fits={"vth": "n", "mu0": "o"})
    assert study.device_fits(SimpleNamespace(devices=[first, second])) == {
        PFET_LABEL: {"vth": "v", "mu0": "m", "theta": "t"}, NFET_LABEL: {"vth": "n", "mu0": "o"}}


# prediction of one case

def test_prediction_by_hand(transistors, kit_cells, fits):
    print(f"A-Y rise at 1.80 V and -40 C: {RISE_1V80_COLD_PS} ps from the pfet fit, against the arithmetic")
    path, shares, delays = study.predict_case(stand_in_sweep(), RISE, 1.80, transistors, kit_cells[CELL], fits)
    pfet = Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
    assert path == (stages.Stage("Y", "rise", "A", (pfet,), pytest.approx(40.0 * PS)),)
    assert shares == (1.0,)
    assert len(delays) == len(model.SWEEP_TEMPERATURES) == 34
    assert delays[0] == pytest.approx(RISE_1V80_COLD_PS, rel=1e-6)
    assert delays[model.SWEEP_TEMPERATURES.index(25.0)] == pytest.approx(40.0, rel=1e-12)


def test_prediction_of_fall_takes_the_nfet(transistors, kit_cells, fits):
    print("A-Y fall at 1.80 V is driven by the nfet X0, and its -40 C delay is not the rise's")
    path, _, delays = study.predict_case(stand_in_sweep(), FALL, 1.80, transistors, kit_cells[CELL], fits)
    assert [stage.drivers for stage in path] == [(Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15),)]
    ratio = predict.idsat(fits[NFET_LABEL], 1.80, 25.0)[0] / predict.idsat(fits[NFET_LABEL], 1.80, -40.0)[0]
    assert delays[0] == pytest.approx(made_up_delay("fall", 1.80, 25.0) * ratio, rel=1e-9)
    assert abs(ratio - RISE_RATIO_1V80) > 0.1


def test_swapped_edges_refuse_the_prediction(transistors, kit_cells, fits):
    print("a rise whose output crossing is written as a fall has no nfet that conducts once A has fallen: refused")
    swept = stand_in_sweep()
    swept.crossings[RISE][1.80] = crossing_record("rise", 1.80, output_edge="fall")
    with pytest.raises(stages.StageError, match="Y falling has no path of n devices to VGND that conduct"):
        study.predict_case(swept, RISE, 1.80, transistors, kit_cells[CELL], fits)


def test_swapped_supplies_change_the_prediction(transistors, kit_cells, fits):
    print("the 1.40 V crossings read at 1.80 V give the 1.40 V delay at 25 C, and 1.40 V gives another ratio")
    swept = stand_in_sweep()
    swept.crossings[RISE][1.80], swept.crossings[RISE][1.40] = swept.crossings[RISE][1.40], swept.crossings[RISE][1.80]
    _, _, delays = study.predict_case(swept, RISE, 1.80, transistors, kit_cells[CELL], fits)

    # 48 ps at 25 C from the 1.40 V record, times the 1.80 V ratio
    assert delays[0] == pytest.approx(48.0 * RISE_RATIO_1V80, rel=1e-6)
    _, _, low = study.predict_case(stand_in_sweep(), RISE, 1.40, transistors, kit_cells[CELL], fits)
    assert abs(low[0] / 48.0 - RISE_RATIO_1V80) > 0.1


@pytest.mark.parametrize("remove, words", [
    (lambda found: found.pop(PFET_LABEL), f"no fit for {PFET_LABEL}"),
    (lambda found: found[PFET_LABEL].pop("theta"), f"{PFET_LABEL}: no theta fit"),
    (lambda found: found[PFET_LABEL].pop("vth"), f"{PFET_LABEL}: no vth fit"),
], ids=["device", "theta", "vth"])
def test_missing_fit_is_refused(transistors, kit_cells, fits, remove, words):
    print(f"a missing fit refuses the rise prediction: {words}")
    partial = {label: dict(found) for label, found in fits.items()}
    remove(partial)
    with pytest.raises(predict.PredictionError, match=re.escape(words)):
        study.predict_case(stand_in_sweep(), RISE, 1.80, transistors, kit_cells[CELL], partial)


def test_missing_output_crossing_is_refused(transistors, kit_cells, fits):
    print("crossings without the output Y are refused by name")
    swept = stand_in_sweep()
    del swept.crossings[RISE][1.80]["nets"]["Y"]
    with pytest.raises(StageError, match="the output Y has no crossing"):
        study.predict_case(swept, RISE, 1.80, transistors, kit_cells[CELL], fits)


# cases of the stand-in sweep

def test_cases_of_the_stand_in(kit_cells, fits):
    print("cases: rise agrees at every supply, fall agrees only at 1.95 V, in sweep order")
    found = study.cases(stand_in_sweep(), fits, {CELL: kit_cells[CELL]})
    assert [(case.edge, case.vdd, case.agrees) for case in found] == [
        ("rise", 1.40, True), ("rise", 1.60, True), ("rise", 1.80, True), ("rise", 1.95, True),
        ("fall", 1.40, False), ("fall", 1.60, False), ("fall", 1.80, False), ("fall", 1.95, True)]
    rise = found[2]
    assert rise.predicted_ps[0] == pytest.approx(RISE_1V80_COLD_PS, rel=1e-6)
    assert (rise.measured.kind, rise.measured.slope, rise.predicted.kind, rise.predicted.slope) == (NONE, -1, NONE, -1)

    # judge the prediction at the measured threshold of its own supply
    assert [case.predicted.threshold_ps for case in found[:4]] == pytest.approx([0.5, 0.6, 0.7, 0.8])
    assert found[4].measured.turns == (Turn(pytest.approx(60.0), PEAK),)
    assert found[4].misses == ("inversion p60 measured against none+ predicted",)


FALLS = [("fall", vdd) for vdd in SUPPLIES]
EVERY_CASE = [("rise", vdd) for vdd in SUPPLIES] + FALLS


@pytest.mark.parametrize("spoil, words, missed", [
    (lambda swept, fits, cells: swept.crossings[FALL][1.60]["nets"].pop("Y"),
     "not predicted: StageError: the output Y has no crossing", [("fall", 1.60)]),
    (lambda swept, fits, cells: swept.crossings[FALL][1.60]["nets"].update(Y=(INPUT_S - 5 * PS, "fall")),
     "not predicted: StageError: the 1 stages have no positive delay to share", [("fall", 1.60)]),
    (lambda swept, fits, cells: fits.pop(NFET_LABEL), f"not predicted: PredictionError: no fit for {NFET_LABEL}",
     FALLS),
    (lambda swept, fits, cells: cells.update({CELL: made_up_kit_cell(("VPWR", "primary_power"),
                                                                       ("VGND", "primary_ground"))}),
     "not predicted: StageError: made_up_cell: the channels reach power pins none", EVERY_CASE),
], ids=["no output crossing", "output before input", "no nfet fit", "no power rail"])
def test_unread_stages_are_cases_not_predicted(kit_cells, fits, spoil, words, missed):
    print(f"an arc edge whose prediction cannot be made is a disagreeing case: {words}")
    swept = stand_in_sweep()
    partial = {label: dict(found) for label, found in fits.items()}
    cells = {CELL: kit_cells[CELL]}
    spoil(swept, partial, cells)
    found = study.cases(swept, partial, cells)
    assert len(found) == 8
    assert [(case.edge, case.vdd) for case in found if case.predicted is None] == missed
    for case in found:
        if case.predicted is None:
            assert not case.agrees
            assert len(case.misses) == 1 and case.misses[0].startswith(words)
            assert (case.predicted_ps, case.stages, case.weights) == ((), (), ())
            assert case.measured is not None


def test_unread_stages_show_in_the_comparison(kit_cells, fits):
    print("a case not predicted is listed with '-' and its reason, and counts against the agreement")
    swept = stand_in_sweep()
    del swept.crossings[FALL][1.95]["nets"]["Y"]
    lines = study.comparison_lines(study.cases(swept, fits, {CELL: kit_cells[CELL]}))
    assert lines[7] == ("lpflow_clkinvkapwr_2 A-Y fall 1.95 V: measured 125,none+, predicted -: not predicted: "
                        "StageError: the output Y has no crossing")
    assert lines[-1] == "agreement 4 of 8 (50.0 %)"


# comparison lines

def made_up_case(arc, vdd, misses):
    measured = Detection(NONE, -1, (), -40.0, True, 0.5, 8.0)
    predicted = Detection(TURNS, 1, (Turn(60.0, PEAK),), 60.0, False, 0.5, 3.0) if misses else measured
    return study.Case(CELL, arc, "rise", vdd, measured, predicted, (), (), (), tuple(misses))


AGREES = made_up_case("A-Y", 1.40, ())
MISSES = made_up_case("A-Y", 1.80, ["inversion none- measured against p60 predicted"])
OTHER_MISSES = made_up_case("B-Y", 1.95, ["first", "second"])
AGREES_LINE = "lpflow_clkinvkapwr_2 A-Y rise 1.40 V: measured -40,none-, predicted -40,none-: agrees"
MISSES_LINE = ("lpflow_clkinvkapwr_2 A-Y rise 1.80 V: measured -40,none-, predicted u,p60: inversion none- measured "
               "against p60 predicted")
OTHER_LINE = "lpflow_clkinvkapwr_2 B-Y rise 1.95 V: measured -40,none-, predicted u,p60: first; second"


@pytest.mark.parametrize("found, lines", [
    ([AGREES, MISSES, OTHER_MISSES], [AGREES_LINE, MISSES_LINE, OTHER_LINE, "agreement 1 of 3 (33.3 %)"]),
    ([OTHER_MISSES, MISSES, AGREES], [OTHER_LINE, MISSES_LINE, AGREES_LINE, "agreement 1 of 3 (33.3 %)"]),
    ([MISSES, AGREES, AGREES], [MISSES_LINE, AGREES_LINE, AGREES_LINE, "agreement 2 of 3 (66.7 %)"]),
    ([AGREES, AGREES, MISSES], [AGREES_LINE, AGREES_LINE, MISSES_LINE, "agreement 2 of 3 (66.7 %)"]),
    ([AGREES], [AGREES_LINE, "agreement 1 of 1 (100.0 %)"]),
    ([MISSES], [MISSES_LINE, "agreement 0 of 1 (0.0 %)"]),
], ids=["one of three", "one of three reversed", "two of three", "two of three reversed", "all", "none"])
def test_comparison_lines(found, lines):
    print(f"comparison_lines of {len(found)} made-up cases ends with {lines[-1]}")
    assert study.comparison_lines(found) == lines


def test_comparison_lines_of_the_stand_in(kit_cells, fits):
    print("comparison_lines of the stand-in sweep: 5 of 8 agree, 62.5 %")
    lines = study.comparison_lines(study.cases(stand_in_sweep(), fits, {CELL: kit_cells[CELL]}))
    assert len(lines) == 9
    assert lines[2] == "lpflow_clkinvkapwr_2 A-Y rise 1.80 V: measured -40,none-, predicted -40,none-: agrees"
    assert lines[4] == ("lpflow_clkinvkapwr_2 A-Y fall 1.40 V: measured 60,p60, predicted 125,none+: inversion p60 "
                        "measured against none+ predicted")
    assert lines[-1] == "agreement 5 of 8 (62.5 %)"


# report

def test_shown_supplies_of_the_grid():
    print("shown_supplies picks 1.40, 1.80 and 1.95 V from the four grid supplies, in any order")
    assert report.shown_supplies(model.GRID_SUPPLIES) == [1.40, 1.80, 1.95]
    assert report.shown_supplies(tuple(reversed(model.GRID_SUPPLIES))) == [1.40, 1.80, 1.95]


@pytest.mark.parametrize("supplies, shown", [
    ((1.95, 1.2, 1.3, 1.5, 1.7), [1.2, 1.5, 1.95]),
    ((1.40, 1.80), [1.40, 1.80]),
    ((1.40, 1.60, 1.80), [1.40, 1.80]),
    ((1.25,), [1.25]),
], ids=["five", "two grid supplies", "no 1.95 V", "one"])
def test_shown_supplies_without_the_grid(supplies, shown):
    print(f"shown_supplies of {supplies} V takes the ends and middle: {shown}")
    assert report.shown_supplies(supplies) == shown


def test_shown_supplies_of_the_study():
    print("shown_supplies of the 16 study supplies takes their ends and 1.80 V, 1.20, 1.80 and 1.95 V")
    assert len(model.STUDY_SUPPLIES) == 16
    assert report.shown_supplies(model.STUDY_SUPPLIES) == [1.20, 1.80, 1.95]


@pytest.fixture(scope="module")
def report_of_stand_in(kit_cells, fits):
    swept = stand_in_sweep()
    found = study.cases(swept, fits, {CELL: kit_cells[CELL]})
    return report.report_text(CONFIG, swept, found, "`made-up run`"), found


def table_rows(text, heading):
    # the table rows below one heading, up to the next blank line after the table
    lines = text.splitlines()
    start = lines.index(heading)
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
        elif rows:
            break
    return rows


def test_report_holds_one_row_per_case(report_of_stand_in):
    print("the report's predicted-against-measured table holds the 8 cases in order, with the agreement share")
    text, found = report_of_stand_in
    assert text.startswith("# Inversion study of configuration tt\n")
    assert "This report was written by `made-up run`." in text
    assert "The prediction agrees with the direct sweep in 5 of 8 cases (62.5 %)." in text
    rows = table_rows(text, "## Predicted against measured")
    assert rows[0] == ["cell", "arc", "edge", "supply (V)", "threshold (ps)", "span (ps)", "measured", "predicted",
                       "disagreement"]
    assert len(rows) == 2 + len(found) == 10
    assert [(row[2], row[3]) for row in rows[2:]] == [(case.edge, f"{case.vdd:.2f}") for case in found]

    # the 1.80 V rise: threshold 5 x 0.14 ps, span 0.05 ps/K x 165 K
    assert rows[4] == ["lpflow_clkinvkapwr_2", "A-Y", "rise", "1.80", "0.7", "8.25", "none (slower cold), worst -40 C",
                       "none (slower cold), worst -40 C", "none"]
    assert rows[6][6:] == ["peak 60 C, worst 60 C", "none (slower hot), worst 125 C",
                           "inversion p60 measured against none+ predicted"]


def test_report_delay_tables(report_of_stand_in):
    print("the report's delay tables: measured and predicted at 1.40, 1.80 and 1.95 V, extrapolated rows without a "
          "prediction")
    text, _ = report_of_stand_in
    assert "Delays in ps at 1.40, 1.80, 1.95 V, measured and predicted." in text
    assert re.findall(r"^### .*$", text, re.MULTILINE) == ["### lpflow_clkinvkapwr_2 A-Y rise (0.15 ns, 10 fF)",
                                                          "### lpflow_clkinvkapwr_2 A-Y fall (0.15 ns, 10 fF)"]
    rows = table_rows(text, "### lpflow_clkinvkapwr_2 A-Y rise (0.15 ns, 10 fF)")
    assert rows[0] == ["temperature (C)", "measured 1.40 V", "predicted 1.40 V", "measured 1.80 V", "predicted 1.80 V",
                       "measured 1.95 V", "predicted 1.95 V"]
    body = rows[2:]
    assert [row[0] for row in body] == (["-55 (extrapolated)"] + [f"{t:g}" for t in model.SWEEP_TEMPERATURES]
                                        + ["150 (extrapolated)"])

    # -40 C at 1.80 V: measured 40 + 0.05 x 65 = 43.25 ps, predicted 46.97 ps by hand
    assert body[1][3:5] == ["43.25", f"{RISE_1V80_COLD_PS:.2f}"]

    # -55 C at 1.40 V, 1.80 V and 1.95 V: 48, 40 and 37 ps plus 0.05 x 80 ps, and no prediction
    assert body[0][1:] == ["52.00", "-", "44.00", "-", "41.00", "-"]
    assert body[-1][1:] == ["41.75", "-", "33.75", "-", "30.75", "-"]


def test_summary_holds_one_row_per_arc_edge_and_a_column_per_supply(kit_cells, fits):
    print("the summary: one row per arc edge, one column per supply, the prediction in brackets where it disagrees")
    swept = stand_in_sweep()
    found = study.cases(swept, fits, {CELL: kit_cells[CELL]})
    text = report.summary_text(CONFIG, swept, found, "`made-up run`")
    assert "This summary was written by `made-up run`" in text
    assert "The prediction agrees in 5 of 8 cases (62.5 %)." in text
    rows = table_rows(text, "# Inversion summary of configuration tt")
    assert rows[0] == ["cell", "arc", "edge", "1.40 V", "1.60 V", "1.80 V", "1.95 V"]
    assert [row[:3] for row in rows[2:]] == [["lpflow_clkinvkapwr_2", "A-Y", "rise"],
                                             ["lpflow_clkinvkapwr_2", "A-Y", "fall"]]

    # each entry is the measured token, with the prediction's token only where the case disagrees
    for row, edge in zip(rows[2:], ("rise", "fall")):
        for entry, vdd in zip(row[3:], swept.supplies):
            case = next(case for case in found if (case.edge, case.vdd) == (edge, vdd))
            measured = report.token(case.measured)
            assert entry == (measured if case.agrees else f"{measured} ({report.token(case.predicted)})")
    assert rows[3][3 + swept.supplies.index(1.80)] == "60,p60 (125,none+)"


def test_report_of_a_case_not_predicted(kit_cells, fits):
    print("a case not predicted reads 'not predicted' in the report, and '-' in every predicted delay")
    swept = stand_in_sweep()
    del swept.crossings[FALL][1.80]["nets"]["Y"]
    text = report.report_text(CONFIG, swept, study.cases(swept, fits, {CELL: kit_cells[CELL]}), "`made-up run`")
    rows = table_rows(text, "## Predicted against measured")
    assert rows[8][3] == "1.80"
    assert rows[8][7:] == ["not predicted", "not predicted: StageError: the output Y has no crossing"]
    delays = table_rows(text, "### lpflow_clkinvkapwr_2 A-Y fall (0.15 ns, 10 fF)")[2:]
    assert {row[4] for row in delays} == {"-"}
    assert all(row[2] != "-" and row[6] != "-" for row in delays if "extrapolated" not in row[0])


# records

def test_records_of_the_stand_in(kit_cells, fits):
    print("records: one entry per arc edge and supply with its point, 34 delays, tokens and weighted stages")
    swept = stand_in_sweep()
    found = study.cases(swept, fits, {CELL: kit_cells[CELL]})
    entries = json.loads(json.dumps(study.records(swept, found)))
    assert [(entry["edge"], entry["vdd"]) for entry in entries] == [(case.edge, case.vdd) for case in found]
    entry = entries[2]
    assert (entry["cell"], entry["arc"], entry["edge"], entry["vdd"]) == (CELL, "A-Y", "rise", 1.80)
    assert entry["point"] == [0.15, 0.01]
    assert len(entry["delays_ps"]) == 34
    assert entry["delays_ps"][0] == pytest.approx(43.25)
    assert entry["delays_ps"][-1] == pytest.approx(40.0 - 0.05 * 100.0)
    assert entry["repeatability_ps"] == 0.14
    assert entry["extrapolated_ps"] == {"-55": pytest.approx(44.0), "150": pytest.approx(33.75)}
    assert (entry["measured"], entry["predicted"]) == ("-40,none-", "-40,none-")
    assert (entry["threshold_ps"], entry["span_ps"]) == (pytest.approx(0.7), pytest.approx(8.25))
    assert entry["predicted_ps"][0] == pytest.approx(RISE_1V80_COLD_PS, rel=1e-6)
    assert entry["stages"] == [{"net": "Y", "edge": "rise", "previous": "A", "drivers": [PFET_LABEL],
                                "delay_ps": pytest.approx(40.0), "weight": 1.0}]
    assert entry["misses"] == []

    # the fall at 1.40 V is driven by the nfet and misses
    fall = entries[4]
    assert (fall["edge"], fall["vdd"], fall["measured"], fall["predicted"]) == ("fall", 1.40, "60,p60", "125,none+")
    assert fall["stages"][0]["drivers"] == [NFET_LABEL]
    assert fall["misses"] == ["inversion p60 measured against none+ predicted"]


def test_records_of_a_case_not_predicted(kit_cells, fits):
    print("records of a case not predicted: '-', no predicted delays and no stages")
    swept = stand_in_sweep()
    del swept.crossings[RISE][1.40]["nets"]["Y"]
    entry = study.records(swept, study.cases(swept, fits, {CELL: kit_cells[CELL]}))[0]
    assert (entry["vdd"], entry["predicted"], entry["predicted_ps"], entry["stages"]) == (1.40, "-", [], [])
    assert entry["misses"] == ["not predicted: StageError: the output Y has no crossing"]


def test_records_refuse_a_missing_case(kit_cells, fits):
    print("records of a sweep with a case left out of the found list fail")
    swept = stand_in_sweep()
    found = study.cases(swept, fits, {CELL: kit_cells[CELL]})
    with pytest.raises(KeyError):
        study.records(swept, found[:-1])


# run_study

def stand_in_watch_result(fits):
    # one swept device per committed fit
    devices = []
    for label, found in fits.items():
        name, size = label.split()
        width, length = (float(value) for value in size.split("/"))
        devices.append(SimpleNamespace(device=Device(f"sky130_fd_pr__{name}", width, length), fits=dict(found)))
    return SimpleNamespace(devices=devices)


@pytest.fixture
def stand_ins(monkeypatch, no_build_run, fits, kit_cells):
    # stand in for the device watch, the sweep and the kit, and record what they receive
    calls = {}

    def watch(config, folder):
        calls["watch"] = (config.name, Path(folder))
        Path(folder).mkdir(parents=True)
        (Path(folder) / "summary.md").write_text("made-up device watch\n")
        return stand_in_watch_result(fits)

    def measure(config, run_root, supplies, **keywords):
        calls["measure"] = (config.name, Path(run_root), tuple(supplies), keywords)
        assert Path(run_root).parent.name == study.STAGING
        (Path(run_root) / CELL).mkdir(parents=True)
        return stand_in_sweep(tuple(dict.fromkeys(float(vdd) for vdd in supplies)))

    monkeypatch.setattr("opvert.devices.watch.run_watch", watch)
    monkeypatch.setattr("opvert.inversion.run.measure", measure)
    monkeypatch.setattr(study.kit, "read_cell", lambda name: kit_cells[name])
    return calls


def test_run_study_writes_the_report(tmp_path, stand_ins):
    print("run_study with stand-ins writes report.md, comparison.txt and inversion.json, and no staging folder")
    out_dir = tmp_path / "inversion" / "tt"
    lines = []
    found = study.run_study(CONFIG, SUPPLIES, out_dir, "`made-up run`", extrapolated=EXTRAPOLATED, jobs=3,
                            out=lines.append)
    assert len(found) == 8
    assert sorted(path.name for path in out_dir.iterdir()) == ["cells", "comparison.txt", "devices", "inversion.json",
                                                               "report.md", "summary.md"]
    assert sorted(path.name for path in out_dir.parent.iterdir()) == ["tt"]

    # the stand-ins ran in the staging folder, with the crossings and the extrapolations asked
    staging = out_dir / study.STAGING
    assert stand_ins["watch"] == ("tt", staging / "devices")
    name, run_root, supplies, keywords = stand_ins["measure"]
    assert (name, run_root, supplies) == ("tt", staging / "cells", SUPPLIES)
    assert (keywords["crossings"], keywords["jobs"], tuple(keywords["extrapolated"])) == (True, 3, EXTRAPOLATED)

    # the written files
    comparison = (out_dir / "comparison.txt").read_text().splitlines()
    assert comparison[-1] == "agreement 5 of 8 (62.5 %)"
    assert lines[-9:] == comparison
    assert "in 5 of 8 cases (62.5 %)" in (out_dir / "report.md").read_text()
    stored = json.loads((out_dir / "inversion.json").read_text())
    assert (stored["configuration"], stored["run"], stored["supplies"]) == ("tt", "`made-up run`", list(SUPPLIES))
    assert stored["temperatures"] == list(model.SWEEP_TEMPERATURES)
    assert stored["extrapolated"] == list(EXTRAPOLATED)
    assert stored["cpu_s"] == {CELL: 12.5}
    assert len(stored["cases"]) == 8
    assert stored["cases"][2]["predicted_ps"][0] == pytest.approx(RISE_1V80_COLD_PS, rel=1e-6)


def test_run_study_replaces_an_earlier_run(tmp_path, stand_ins):
    print("run_study replaces an earlier good run and a staging folder left by a failed one, and keeps other files")
    out_dir = tmp_path / "tt"
    out_dir.mkdir()
    (out_dir / "report.md").write_text("earlier report\n")
    (out_dir / "old.txt").write_text("earlier file\n")
    staging = out_dir / study.STAGING
    staging.mkdir()
    (staging / "report.md").write_text("stale report\n")
    study.run_study(CONFIG, (1.20, 1.95), out_dir, "`made-up run`", out=lambda text: None)
    assert not staging.exists()
    assert (out_dir / "old.txt").read_text() == "earlier file\n"
    assert "earlier" not in (out_dir / "report.md").read_text()
    assert json.loads((out_dir / "inversion.json").read_text())["supplies"] == [1.20, 1.95]


def earlier_run(out_dir):
    # leave the files of an earlier good run in out_dir
    out_dir.mkdir()
    for name in ("report.md", "comparison.txt", "inversion.json"):
        (out_dir / name).write_text(f"earlier {name}\n")


def results_left(folder):
    # the result files anywhere under folder, by name
    return {path.name for path in folder.rglob("*") if path.is_file()} & {"report.md", "comparison.txt",
                                                                         "inversion.json"}


@pytest.mark.parametrize("earlier", [False, True], ids=["no earlier run", "earlier run"])
def test_failing_measure_leaves_no_report(tmp_path, stand_ins, monkeypatch, earlier):
    print(f"a failing sweep {'after an earlier run ' if earlier else ''}leaves no report")
    out_dir = tmp_path / "tt"
    if earlier:
        earlier_run(out_dir)

    def fail(*arguments, **keywords):
        raise run.SweepRunError("sky130_fd_sc_hd__lpflow_clkinvkapwr_2: made-up failure")

    monkeypatch.setattr("opvert.inversion.run.measure", fail)
    with pytest.raises(run.SweepRunError, match="made-up failure"):
        study.run_study(CONFIG, SUPPLIES, out_dir, "`made-up run`", out=lambda text: None)
    assert "watch" in stand_ins
    assert sorted(path.name for path in out_dir.iterdir()) == [study.STAGING]
    assert not results_left(tmp_path)


def test_failing_report_leaves_no_report(tmp_path, stand_ins, monkeypatch):
    print("a failure while writing the report after an earlier run leaves no report")
    out_dir = tmp_path / "tt"
    earlier_run(out_dir)

    def fail(*arguments):
        raise ValueError("made-up report failure")

    monkeypatch.setattr(report, "report_text", fail)
    with pytest.raises(ValueError, match="made-up report failure"):
        study.run_study(CONFIG, SUPPLIES, out_dir, "`made-up run`", out=lambda text: None)
    assert sorted(path.name for path in out_dir.iterdir()) == [study.STAGING]
    assert "report.md" not in results_left(tmp_path)


@pytest.mark.parametrize("supplies, extrapolated, words", [
    ((1.19,), (), "supply 1.19 V lies outside 1.20 V to 1.95 V"),
    ((1.40, 1.96), (), "supply 1.96 V lies outside 1.20 V to 1.95 V"),
    ((), (), "name at least one supply"),
    ((1.80,), (25.0,), "25 C lies inside -40 C to 125 C, so it is no extrapolation"),
    ((1.80,), (-55.0, -40.0), "-40 C lies inside -40 C to 125 C"),
    ((1.80,), (125.0, 150.0), "125 C lies inside -40 C to 125 C"),
], ids=["supply below", "supply above", "no supply", "extrapolation inside", "lowest temperature",
        "highest temperature"])
def test_run_study_refuses_before_the_device_watch(tmp_path, monkeypatch, no_run, no_build_run, supplies,
                                                   extrapolated, words):
    print(f"run_study at {supplies} V, extrapolating {extrapolated} C: refused before the device watch ({words})")
    monkeypatch.setattr("opvert.inversion.run.measure", no_run_measure)
    with pytest.raises(run.SweepRunError, match=re.escape(words)):
        study.run_study(CONFIG, supplies, tmp_path / "tt", "`made-up run`", extrapolated=extrapolated,
                        out=lambda text: None)
    assert not any(tmp_path.iterdir())


def no_run_measure(*arguments, **keywords):
    raise AssertionError("an inversion sweep started")


@pytest.mark.parametrize("supplies, extrapolated", [((1.20,), (-40.1,)), ((1.95,), (125.1,))],
                         ids=["lowest", "highest"])
def test_run_study_accepts_the_limits(tmp_path, stand_ins, supplies, extrapolated):
    print(f"run_study at {supplies[0]:.2f} V, extrapolating {extrapolated[0]} C, reaches the sweep")
    study.run_study(CONFIG, supplies, tmp_path / "tt", "`made-up run`", extrapolated=extrapolated,
                    out=lambda text: None)
    assert stand_ins["measure"][2] == supplies
    assert tuple(stand_ins["measure"][3]["extrapolated"]) == extrapolated
