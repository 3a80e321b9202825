"""Device watch: sweep, extraction, fit and replay"""

import math
from dataclasses import dataclass, field

from opvert.devices import extract, fit, geometries, replay, sweep

PARAMETERS = ("vth", "ss", "slope_factor", "mu0", "theta")


@dataclass
class Failure:
    parameter: str
    celsius: float
    reason: str


@dataclass
class DeviceResult:
    device: sweep.Device
    values: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    fits: dict = field(default_factory=dict)
    replay: dict = field(default_factory=dict)


@dataclass
class WatchResult:
    config: object
    devices: list
    temperature_error_k: float

    def extraction_failures(self):
        return sum(len(result.failures) for result in self.devices)

    def worst(self, parameter):
        return replay.worst_of(result.replay[parameter] for result in self.devices)


def signed(device, value):
    return value if device.polarity == "n" else -value


def extract_point(device, curve, cox, celsius):
    values, failures = {}, []

    # threshold first, because every later window depends on it
    try:
        threshold = extract.threshold_voltage(curve.vgs, curve.current, curve.vds)
    except extract.ExtractionError as error:
        return values, [Failure(p, celsius, f"vth: {error.reason}") for p in PARAMETERS]
    values["vth"] = signed(device, threshold.vth)

    # subthreshold swing and slope factor
    try:
        ss = extract.subthreshold_swing(curve.vgs, curve.current, threshold.vth)
        values["ss"] = ss * 1e3
        values["slope_factor"] = extract.slope_factor(ss, celsius)
    except extract.ExtractionError as error:
        failures += [Failure(p, celsius, error.reason) for p in ("ss", "slope_factor")]

    # free-carrier mobility
    try:
        mobility = extract.free_carrier_mobility(
            curve.vgs, curve.current, curve.vds, threshold.vth, device.width, device.length, cox)
        values["mu0"] = mobility.mu0
        values["theta"] = mobility.theta
    except extract.ExtractionError as error:
        failures += [Failure(p, celsius, error.reason) for p in ("mu0", "theta")]
    return values, failures


def fit_device(result, config):
    for parameter in PARAMETERS:
        points = {t: result.values[t][parameter] for t in config.fit_temperatures
                  if parameter in result.values[t]}
        unseen = {t: result.values[t][parameter] for t in config.unseen_temperatures
                  if parameter in result.values[t]}
        try:
            result.fits[parameter] = fit.fit(list(points), list(points.values()))
        except ValueError as error:
            result.fits[parameter] = None
            result.failures.append(Failure(parameter, math.nan, f"fit: {error}"))
        result.replay[parameter] = replay.replay_error(parameter, result.fits[parameter], unseen)


def watched_devices():
    return sweep.WATCHED_DEVICES + geometries.cell_devices()


def run_watch(config, run_dir, devices=None, strict=True):
    if devices is None:
        devices = watched_devices()
    swept = sweep.run_sweep(config, run_dir, devices, strict=strict)
    results = []
    for device in swept.devices:
        result = DeviceResult(device)
        for celsius in config.temperatures:
            result.values[celsius] = {}

            # record a failed sweep as a failure of every parameter it feeds
            if (celsius, "saturation") in swept.failed:
                result.failures.append(
                    Failure("saturation sweep", celsius, swept.failed[(celsius, "saturation")]))
            if (celsius, "linear") in swept.failed:
                reason = f"sweep failed: {swept.failed[(celsius, 'linear')]}"
                result.failures += [Failure(p, celsius, reason) for p in PARAMETERS]
                continue

            curve = swept.linear[celsius][device]
            values, failures = extract_point(device, curve, swept.oxide_capacitance[device], celsius)
            result.values[celsius] = values
            result.failures += failures
        fit_device(result, config)
        results.append(result)
    return WatchResult(config, results, swept.temperature_error_k())
