"""Reported figures against a second method on the kit"""

import math
import re

import numpy as np
import pytest

from opvert import config as configuration
from opvert import spice
from opvert.devices import sweep, watch

NFET = sweep.Device("sky130_fd_pr__nfet_01v8", 5, 1)
PFET = sweep.Device("sky130_fd_pr__pfet_01v8_hvt", 5, 1)
CELSIUS = 25.0


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    # sweep both devices once, with the least temperature list the loader accepts
    config = configuration.from_mapping("tt", {
        "fit_temperatures": [-40, 0, 25, 125],
        "unseen_temperatures": [55],
    })
    run_dir = tmp_path_factory.mktemp("second_method")
    result = sweep.run_sweep(config, run_dir, (NFET, PFET))
    return config, run_dir, result


def reported(swept, device):
    _, _, result = swept
    curve = result.linear[CELSIUS][device]
    values, failures = watch.extract_point(device, curve, result.oxide_capacitance[device], CELSIUS)
    assert failures == []
    return curve, values


@pytest.fixture(scope="module")
def bsim(swept):
    # one operating point for both devices, each gate a little above its threshold at 50 mV drain
    config, run_dir, _ = swept
    lines = [
        "* operating-point threshold of the swept devices",
        f".lib {config.models} {config.section}",
        f".temp {CELSIUS:g}",
    ]
    for index, device in enumerate((NFET, PFET), 1):
        sign = 1 if device.polarity == "n" else -1
        vgs = abs(reported(swept, device)[1]["vth"]) + 0.05
        lines += [
            "",
            f"vg{index} g{index} 0 {sign * vgs:.4f}",
            f"vd{index} d{index} 0 {sign * sweep.VDS_LINEAR:g}",
            f"x{index} d{index} g{index} 0 0 {device.model} w={device.width:g} l={device.length:g}",
        ]
    lines += ["", ".control", "op"]
    lines += [f"print @m.x{index}.m{device.model}[vth]" for index, device in enumerate((NFET, PFET), 1)]
    lines += [".endc", ".end"]
    run = spice.run_ngspice("\n".join(lines) + "\n", run_dir, "threshold_op")
    run.check()

    # read the printed vth of each instance
    thresholds = {}
    for index, device in enumerate((NFET, PFET), 1):
        match = re.search(rf"@m\.x{index}\.m{device.model}\[vth\]\s*=\s*(\S+)", run.output)
        assert match, f"ngspice printed no vth for {device.label}; see {run.log}"
        thresholds[device] = float(match.group(1))
    return thresholds


@pytest.mark.parametrize("device", [NFET, PFET], ids=lambda device: device.label)
def test_vth_against_bsim_operating_point(swept, bsim, device):
    _, values = reported(swept, device)
    vth = values["vth"]
    print(f"{device.label}: opvert VTH {vth:.4f} V, BSIM vth {bsim[device]:.4f} V")
    assert (vth > 0) == (device.polarity == "n")
    assert abs(vth) == pytest.approx(abs(bsim[device]), abs=0.030)


def gate_at(vgs, current, target):
    # interpolate log current between the two samples around the first rise through target
    start = int(np.argmin(current))
    k = start + int(np.argmax(current[start:] >= target))
    low, high = math.log10(current[k - 1]), math.log10(current[k])
    return vgs[k - 1] + (math.log10(target) - low) / (high - low) * (vgs[k] - vgs[k - 1])


@pytest.mark.parametrize("device", [NFET, PFET], ids=lambda device: device.label)
def test_ss_against_one_decade(swept, device):
    curve, values = reported(swept, device)

    # take the window's first decade, from 100 to 1000 times the leakage floor
    low = 100 * float(np.min(curve.current))
    decade = gate_at(curve.vgs, curve.current, 10 * low) - gate_at(curve.vgs, curve.current, low)
    assert gate_at(curve.vgs, curve.current, 10 * low) < abs(values["vth"]) - 0.1

    print(f"{device.label}: opvert SS {values['ss']:.2f} mV/dec, one decade {decade * 1e3:.2f} mV/dec")
    assert values["ss"] <= decade * 1e3
    assert values["ss"] == pytest.approx(decade * 1e3, rel=0.05)


def test_mu0_against_one_bias_point(swept):
    curve, values = reported(swept, NFET)
    cox = 3.9 * 8.854e-12 / 4.148e-9

    # free-carrier mobility at the sample nearest VTH + 0.3 V
    k = int(np.argmin(np.abs(curve.vgs - (values["vth"] + 0.3))))
    overdrive = curve.vgs[k] - values["vth"]
    mu_free = (NFET.length / NFET.width) * curve.current[k] / (cox * overdrive * sweep.VDS_LINEAR) * 1e4
    mu0 = mu_free * (1 + values["theta"] * overdrive)

    print(f"{NFET.label}: opvert mu0 {values['mu0']:.1f} cm2/Vs, one point {mu0:.1f} cm2/Vs")
    assert values["mu0"] == pytest.approx(mu0, rel=0.03)


@pytest.mark.xfail(strict=True, reason="1/mu_free is not a straight line in the overdrive, so the chord through "
                                       "0.4 V and 1.0 V gives 0.145 1/V where the fit over the whole window "
                                       "gives 0.125 1/V, 0.0002 past the 0.02 bound")
def test_theta_against_two_bias_points(swept):
    curve, values = reported(swept, NFET)
    cox = 3.9 * 8.854e-12 / 4.148e-9

    # free-carrier mobility at two overdrives, then the line through 1/mu
    inverse = []
    overdrives = []
    for target in (0.4, 1.0):
        k = int(np.argmin(np.abs(curve.vgs - (values["vth"] + target))))
        overdrive = curve.vgs[k] - values["vth"]
        mu_free = (NFET.length / NFET.width) * curve.current[k] / (cox * overdrive * sweep.VDS_LINEAR) * 1e4
        inverse.append(1 / mu_free)
        overdrives.append(overdrive)
    slope = (inverse[1] - inverse[0]) / (overdrives[1] - overdrives[0])
    theta = slope / (inverse[0] - slope * overdrives[0])

    print(f"{NFET.label}: opvert theta {values['theta']:.4f} 1/V, two points {theta:.4f} 1/V")
    assert values["theta"] == pytest.approx(theta, abs=0.02)
