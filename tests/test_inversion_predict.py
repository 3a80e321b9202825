"""Stage drive and delay prediction"""

import dataclasses
import math
import re
from pathlib import Path

import pytest

from opvert import config as configuration
from opvert import spice
from opvert.baseline import read_devices
from opvert.devices.fit import Fit
from opvert.devices.sweep import Device
from opvert.inversion import predict
from opvert.inversion.predict import PredictionError
from opvert.inversion.stages import Stage
from opvert.temperature import spice_temperature

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "inversion"
IDSAT_DECK = CASES / "idsat_check.sp"
NFET = Device("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
COLD, HOT = -40.0, 125.0
MARKER = re.compile(r"^opvert idsat t=(\S+)\s*$", re.MULTILINE)
CURRENT = re.compile(r"^i\((vdn|vdp)\)\s*=\s*(\S+)\s*$", re.MULTILINE)

# The relation misses ngspice's IDsat(-40 C)/IDsat(125 C) by 12 % (nfet) and 13 % (pfet), and the
# nearest negated coefficient (VTH a1 of the pfet) by 21 %, so 17 % lies between the two.
TOLERANCE = 0.17


def fit(p300, a1=0.0, a2=0.0):
    return Fit(p300, a1, a2, 0.0, 0.0, 0.0, 8)


def fits(vth, mu0, theta):
    return {"vth": vth, "mu0": mu0, "theta": theta}


# saturation current

def test_idsat_by_hand():
    print("idsat of a made-up pfet at 85 C against the arithmetic written out")
    made_up = fits(fit(-0.9, 0.1, -0.2), fit(100.0, 50.0, -20.0), fit(0.2, 0.1, 0.05))

    # T = 358.15 K, ln(300/T) = -0.1771694, 1 - T/300 = -0.1938333
    # VTH = -0.9 + 0.1 (-0.1771694) - 0.2 (-0.1938333) = -0.8789503, overdrive 1.8 - 0.8789503 = 0.9210497
    # mu0 = 100 + 50 (-0.1771694) - 20 (-0.1938333) = 95.018196
    # theta = 0.2 + 0.1 (-0.1771694) + 0.05 (-0.1938333) = 0.1725914
    # mu_free = 95.018196 / (1 + 0.1725914 x 0.9210497) = 95.018196 / 1.1589653 = 81.985371
    # IDsat = 81.985371 x 0.9210497^2 = 81.985371 x 0.8483326 = 69.55086
    assert predict.idsat(made_up, 1.8, 85.0) == pytest.approx([69.55086], rel=1e-6)


def test_idsat_over_temperatures():
    print("idsat gives one value for each temperature, in the order given")
    made_up = fits(fit(0.5), fit(300.0, 0.0, -300.0), fit(0.0))
    forward = predict.idsat(made_up, 1.8, [-40.0, 125.0])
    assert forward == pytest.approx([233.15 * 1.3 ** 2, 398.15 * 1.3 ** 2])
    assert predict.idsat(made_up, 1.8, [125.0, -40.0]) == pytest.approx(forward[::-1])


@pytest.mark.parametrize("missing", ["vth", "mu0", "theta"])
def test_missing_parameter_is_refused(missing):
    print(f"fits without {missing} are refused by name")
    partial = {name: value for name, value in fits(fit(0.5), fit(300.0), fit(0.1)).items() if name != missing}
    with pytest.raises(PredictionError, match=f"no {missing} fit"):
        predict.idsat(partial, 1.8, 25.0)


@pytest.mark.parametrize("vth", [1.8, -1.8, 1.85])
def test_overdrive_not_positive_is_refused(vth):
    print(f"VTH {vth} V at a 1.8 V supply leaves no overdrive and is refused")
    with pytest.raises(PredictionError, match="overdrive .* not positive"):
        predict.idsat(fits(fit(vth), fit(300.0), fit(0.1)), 1.8, [-40.0, 25.0])


def test_overdrive_just_positive_is_read():
    print("VTH 1.799 V and -1.799 V at a 1.8 V supply leave 1 mV of overdrive, which is read")
    for vth in (1.799, -1.799):
        assert predict.idsat(fits(fit(vth), fit(300.0), fit(0.0)), 1.8, 25.0) == pytest.approx([300.0 * 1e-6])


def test_overdrive_refused_at_one_temperature_only():
    print("a VTH that reaches the supply only at -40 C is refused, naming -40 C")
    # VTH = 1.7 + 0.4 (1 - T/300) is 1.7 V at 300 K and 1.789 V at 233.15 K, so a 1.75 V supply fails cold
    with pytest.raises(PredictionError, match="at -40 C"):
        predict.idsat(fits(fit(1.7, 0.0, 0.4), fit(300.0), fit(0.0)), 1.75, [125.0, 25.0, -40.0])


@pytest.mark.parametrize("mu0, theta", [(0.0, 0.0), (300.0, -1.0), (-300.0, -2.0)])
def test_mobility_not_positive_is_refused(mu0, theta):
    print(f"mu0 {mu0} cm2/Vs with theta {theta} 1/V at 1 V of overdrive is refused")
    with pytest.raises(PredictionError, match="mu_free is not positive"):
        predict.idsat(fits(fit(0.8), fit(mu0), fit(theta)), 1.8, 25.0)


def test_mobility_just_positive_is_read():
    print("mu0 1e-9 cm2/Vs and theta -0.999 1/V at 1 V of overdrive are read")
    assert predict.idsat(fits(fit(0.8), fit(1e-9), fit(0.0)), 1.8, 25.0) == pytest.approx([1e-9])
    assert predict.idsat(fits(fit(0.8), fit(300.0), fit(-0.999)), 1.8, 25.0) == pytest.approx([300.0 / 0.001])


# stage resistance

SLOW = Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
STEEP = Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
MADE_UP = {
    # mu0 = T in kelvin, so R(T)/R(25 C) = 298.15/T
    SLOW.label: fits(fit(0.5), fit(300.0, 0.0, -300.0), fit(0.0)),
    # VTH = 0.5 + T/1000 at a constant mu0, so R(T)/R(25 C) = ((1.3 - 0.29815)/(1.3 - T/1000))^2
    STEEP.label: fits(fit(0.8, 0.0, -0.3), fit(300.0), fit(0.0)),
}


def test_series_resistances_add():
    print("a stack of two drivers has the sum of their resistances")
    one = predict.stage_resistance((SLOW,), MADE_UP, 1.8, [25.0, 125.0])
    other = predict.stage_resistance((STEEP,), MADE_UP, 1.8, [25.0, 125.0])
    assert predict.stage_resistance((SLOW, STEEP), MADE_UP, 1.8, [25.0, 125.0]) == pytest.approx(one + other)
    assert one == pytest.approx([1 / (298.15 * 1.69), 1 / (398.15 * 1.69)])


def test_missing_device_fit_is_refused():
    print("a driver without a fit is refused by its label")
    other = Device("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)
    with pytest.raises(PredictionError, match="no fit for special_nfet_01v8 0.36/0.15"):
        predict.stage_resistance((SLOW, other), MADE_UP, 1.8, 25.0)


def test_device_refusal_names_the_label():
    print("a driver whose overdrive runs out is refused with its label")
    with pytest.raises(PredictionError, match="pfet_01v8_hvt 1/0.15: the overdrive"):
        predict.stage_resistance((SLOW, STEEP), MADE_UP, 0.75, 25.0)


def test_stage_without_driver_is_refused():
    print("a stage with no driver is refused")
    with pytest.raises(PredictionError, match="no driver"):
        predict.stage_resistance((), MADE_UP, 1.8, 25.0)


# predicted delays

def stage(device):
    return Stage("n", "fall", "m", (device,), 1e-11)


def test_predicted_delays_by_hand():
    print("two stages weighted 0.75 and 0.25 in both orders, against the arithmetic written out")
    # at 125 C: SLOW 298.15/398.15 = 0.7488384, STEEP (1.00185/0.90185)^2 = 1.2340614
    # at -40 C: SLOW 298.15/233.15 = 1.2787905, STEEP (1.00185/1.06685)^2 = 0.8818580
    # 0.75 SLOW + 0.25 STEEP: 100 (0.5616288 + 0.3085154) = 87.01442 ps at 125 C, 117.95574 ps at -40 C
    # 0.25 SLOW + 0.75 STEEP: 100 (0.1872096 + 0.9255461) = 111.27557 ps at 125 C, 98.10912 ps at -40 C
    celsius = [125.0, 25.0, -40.0]
    slow_first = predict.predicted_delays([stage(SLOW), stage(STEEP)], [0.75, 0.25], MADE_UP, 1.8, celsius, 100.0)
    steep_first = predict.predicted_delays([stage(SLOW), stage(STEEP)], [0.25, 0.75], MADE_UP, 1.8, celsius, 100.0)
    assert slow_first == pytest.approx([87.01442, 100.0, 117.95574], rel=1e-6)
    assert steep_first == pytest.approx([111.27557, 100.0, 98.10912], rel=1e-6)

    # swap the stage order along with the weights
    swapped = predict.predicted_delays([stage(STEEP), stage(SLOW)], [0.25, 0.75], MADE_UP, 1.8, celsius, 100.0)
    assert swapped == pytest.approx(slow_first)


@pytest.mark.parametrize("weights, words", [
    ([1.0], "do not pair up"),
    ([0.5, 0.5, 0.0], "do not pair up"),
    ([0.6, 0.5], "add up to 1"),
    ([1.1, -0.1], "add up to 1"),
])
def test_weights_that_do_not_fit_are_refused(weights, words):
    print(f"weights {weights} for two stages are refused")
    with pytest.raises(PredictionError, match=words):
        predict.predicted_delays([stage(SLOW), stage(STEEP)], weights, MADE_UP, 1.8, [25.0], 100.0)


@pytest.mark.parametrize("delay", [0.0, -1.0, float("nan")])
def test_delay_not_positive_is_refused(delay):
    print(f"a delay of {delay} ps at 25 C is refused")
    with pytest.raises(PredictionError, match="not a positive number"):
        predict.predicted_delays([stage(SLOW)], [1.0], MADE_UP, 1.8, [25.0], delay)


# second simulation against ngspice

@pytest.fixture(scope="module")
def tt():
    config = configuration.load(ROOT / "configs" / "tt.toml")
    return config, read_devices(ROOT / "baseline" / "tt").devices


@pytest.fixture(scope="module")
def simulated(tt, tmp_path_factory):
    config, _ = tt
    temperatures = (COLD, HOT)
    deck = spice.fill(IDSAT_DECK.read_text(), {
        "MODELS": config.models_line(),
        "OPTIONS": config.options,
        "VDD": f"{config.vdd:g}",
        "TEMPERATURES": " ".join(spice_temperature(t) for t in temperatures),
    }, IDSAT_DECK.name)

    # run both devices at both temperatures in one ngspice, so the models load once
    print(f"running ngspice on {IDSAT_DECK.name} at {COLD:g} C and {HOT:g} C", flush=True)
    run = spice.run_ngspice(deck, tmp_path_factory.mktemp("idsat"), "idsat_check",
                            on_line=lambda line: MARKER.match(line) and print(f"  {line}", flush=True))
    run.check()
    spice.verify_start_up(run.output, run.log)
    spice.verify_options(config.options, run.output, run.log)

    # read each analysis, refusing one simulated at another temperature
    blocks = MARKER.split(run.output)[1:]
    assert [float(text) for text in blocks[0::2]] == list(temperatures), f"see {run.log}"
    currents = {}
    for celsius, body in zip(temperatures, blocks[1::2]):
        found = spice.simulated_temperatures(body)
        assert found == [celsius], f"ngspice simulated {found} C where {celsius:g} C was asked; see {run.log}"
        values = dict(CURRENT.findall(body))
        assert set(values) == {"vdn", "vdp"}, f"ngspice printed no drain current at {celsius:g} C; see {run.log}"
        currents[celsius] = {NFET: abs(float(values["vdn"])), PFET: abs(float(values["vdp"]))}
    return {device: currents[COLD][device] / currents[HOT][device] for device in (NFET, PFET)}


def predicted_ratio(device_fits, vdd):
    cold, hot = predict.idsat(device_fits, vdd, [COLD, HOT])
    return cold / hot


@pytest.mark.parametrize("device", [NFET, PFET], ids=lambda device: device.label)
def test_ratio_against_ngspice(tt, simulated, device):
    config, devices = tt
    predicted = predicted_ratio(devices[device.label], config.vdd)
    miss = predicted / simulated[device] - 1
    print(f"{device.label}: IDsat({COLD:g} C)/IDsat({HOT:g} C) relation {predicted:.4f}, "
          f"ngspice {simulated[device]:.4f}, miss {miss:+.1%}")
    assert abs(miss) <= TOLERANCE

    # check that the relation overstates the change, on ngspice's side of 1
    assert (predicted > 1) == (simulated[device] > 1)
    assert abs(math.log(predicted)) > abs(math.log(simulated[device]))


@pytest.mark.parametrize("device", [NFET, PFET], ids=lambda device: device.label)
@pytest.mark.parametrize("parameter", ["vth", "mu0", "theta"])
@pytest.mark.parametrize("term", ["a1", "a2"])
def test_negated_coefficient_misses_ngspice(tt, simulated, device, parameter, term):
    config, devices = tt
    changed = dict(devices[device.label])
    original = changed[parameter]
    changed[parameter] = dataclasses.replace(original, **{term: -getattr(original, term)})

    # A negated mu0 term can turn the mobility negative, and the relation then refuses it, so
    # no fit with that sign can pass the true test either.
    try:
        predicted = predicted_ratio(changed, config.vdd)
    except PredictionError as error:
        print(f"{device.label} with {parameter} {term} negated: refused ({error})")
        assert "mu_free" in str(error)
        return
    miss = predicted / simulated[device] - 1
    print(f"{device.label} with {parameter} {term} negated: relation {predicted:.4f}, "
          f"ngspice {simulated[device]:.4f}, miss {miss:+.1%}")
    assert abs(miss) > TOLERANCE
