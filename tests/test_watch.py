"""Device watch on synthetic sweeps"""

import json
import math

import numpy as np
import pytest

from opvert import baseline, cli, config, spice
from opvert.compare import CompareError
from opvert.devices import sweep, watch
from opvert.temperature import thermal_voltage

DEVICE = sweep.Device("sky130_fd_pr__nfet_01v8", 5, 1)
COX = 8.3e-3


def synthetic_curve(celsius, vds=0.05):
    vgs = np.arange(-0.4, 1.8 + 1e-9, 0.005)
    vt = 0.6 - 0.0007 * (celsius - 25)
    n = 1.4
    mobility = 300e-4 * ((celsius + 273.15) / 298.15) ** -1.5
    thermal = n * thermal_voltage(celsius)
    overdrive = thermal * np.logaddexp(0, (vgs - vt) / thermal)
    current = 5 * mobility * COX * overdrive * vds / (1 + 0.1 * overdrive) + 5e-14
    return sweep.Curve(vgs, current, vds)


def synthetic_sweep(configuration, failed=()):
    linear, saturation = {}, {}
    for t in configuration.temperatures:
        if (t, "linear") not in failed:
            linear[t] = {DEVICE: synthetic_curve(t)}
        saturation[t] = {DEVICE: synthetic_curve(t, 1.8)}
    requested = tuple(t for t in configuration.temperatures for _ in sweep.DRAINS)
    return sweep.SweepResult(
        devices=(DEVICE,), oxide_capacitance={DEVICE: COX}, linear=linear, saturation=saturation,
        requested=requested, simulated=requested,
        failed={key: "ngspice wrote no output" for key in failed})


@pytest.fixture
def configuration():
    return config.from_mapping("tt", {"extrapolated_temperatures": [-55, 150]})


def test_watch_fits_only_the_fit_temperatures(monkeypatch, configuration):
    print("watch on a synthetic sweep with extrapolated points")
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: synthetic_sweep(configuration))
    result = watch.run_watch(configuration, "unused")
    item = result.devices[0]
    assert result.extraction_failures() == 0
    assert all(item.fits[p].points == len(configuration.fit_temperatures) for p in watch.PARAMETERS)
    assert result.worst("vth") < 1.0


def test_failed_sweep_is_recorded_per_parameter(monkeypatch, configuration):
    print("a failed linear sweep at an unseen temperature")
    failed = {(40.0, "linear")}
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: synthetic_sweep(configuration, failed))
    result = watch.run_watch(configuration, "unused", strict=False)
    failures = result.devices[0].failures
    assert result.extraction_failures() == len(watch.PARAMETERS)
    assert {f.parameter for f in failures} == set(watch.PARAMETERS)
    assert all(f.celsius == 40.0 for f in failures)


def test_report_marks_extrapolated_points(monkeypatch, tmp_path, configuration):
    print("roles in coefficients.json and summary.md")
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: synthetic_sweep(configuration))
    monkeypatch.setattr(config, "load", lambda path: configuration)
    assert cli.main(["devices", "configs/tt.toml", "--out", str(tmp_path)]) == 0
    data = json.loads((tmp_path / "coefficients.json").read_text())
    roles = {p["celsius"]: p["role"] for p in data["devices"]["nfet_01v8 5/1"]["points"]}
    assert roles[-55.0] == "extrapolated" and roles[150.0] == "extrapolated"
    assert roles[-40.0] == "fit" and roles[-30.0] == "unseen"
    summary = (tmp_path / "summary.md").read_text()
    assert "| -55 | extrapolated |" in summary and "Fcryo" in summary


def test_command_line_stops_on_extraction_failure(monkeypatch, tmp_path, capsys, configuration):
    print("the command line names an empty window")
    flat = sweep.Curve(np.arange(-0.4, 1.8, 0.005), np.full(440, 1e-13), 0.05)
    swept = synthetic_sweep(configuration)
    swept.linear[25.0] = {DEVICE: flat}
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: swept)
    monkeypatch.setattr(config, "load", lambda path: configuration)
    assert cli.main(["devices", "configs/tt.toml", "--out", str(tmp_path)]) == 2
    assert "ExtractionFailed" in capsys.readouterr().err
    assert (tmp_path / "coefficients.json").is_file()
    with pytest.raises(CompareError, match="recorded 5 extraction failures"):
        baseline.read_coefficients(tmp_path / "coefficients.json")


def failed_watch(monkeypatch, tmp_path, configuration, failed):
    # run the command line on a synthetic sweep with the given sweeps failed
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: synthetic_sweep(configuration, failed))
    monkeypatch.setattr(config, "load", lambda path: configuration)
    return cli.main(["devices", "configs/tt.toml", "--out", str(tmp_path)])


def test_many_failures_print_the_first_five(monkeypatch, tmp_path, capsys, configuration):
    print("every linear sweep failed: the command prints the count, the first five and where the rest are")
    failed = {(t, "linear") for t in configuration.temperatures}
    assert failed_watch(monkeypatch, tmp_path, configuration, failed) == 2
    printed = capsys.readouterr()
    count = len(configuration.temperatures) * len(watch.PARAMETERS) + len(watch.PARAMETERS)
    lines = printed.err.splitlines()
    assert lines[0] == f"opvert: ExtractionFailed: {count} extraction failures"
    assert lines[1] == "  nfet_01v8 5/1 vth at -40 C: sweep failed: ngspice wrote no output"
    assert len(lines) == 7
    assert lines[6] == f"  and {count - 5} more; the full list is in {tmp_path / 'summary.md'}"
    assert max(len(line) for line in (printed.out + printed.err).splitlines()) < 200

    # summary.md lists every failure, and the coefficients are refused
    summary = (tmp_path / "summary.md").read_text()
    listed = [line for line in summary.splitlines() if line.startswith("- nfet_01v8 5/1 ")]
    assert len(listed) == count
    assert "- nfet_01v8 5/1 vth: fit: the fit needs at least four temperatures, each with one value" in listed
    assert "- nfet_01v8 5/1 theta at 150 C, extrapolated: sweep failed: ngspice wrote no output" in listed
    with pytest.raises(CompareError, match=f"recorded {count} extraction failures"):
        baseline.read_coefficients(tmp_path / "coefficients.json")


def test_baseline_of_a_failed_run_prints_the_first_five(monkeypatch, tmp_path, capsys, configuration):
    print("opvert baseline of a run whose linear sweeps all failed: the count and first five, and no baseline")
    failed = {(t, "linear") for t in configuration.temperatures}
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: synthetic_sweep(configuration, failed))
    monkeypatch.setattr(config, "load", lambda path: configuration)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["baseline", "configs/tt.toml", "--root", str(tmp_path / "baseline")]) == 2
    lines = capsys.readouterr().err.splitlines()
    count = len(configuration.temperatures) * len(watch.PARAMETERS) + len(watch.PARAMETERS)
    assert lines[0] == (f"opvert: ExtractionFailed: no baseline is written from a run with {count} "
                        f"extraction failures")
    assert len(lines) == 7 and max(len(line) for line in lines) < 200
    assert lines[6] == f"  and {count - 5} more; opvert devices configs/tt.toml lists them all in its summary.md"
    assert not (tmp_path / "baseline").exists()


@pytest.mark.parametrize("failed, count", [
    ({(40.0, "linear")}, 5),
    ({(40.0, "linear"), (70.0, "saturation")}, 6),
], ids=["five", "six"])
def test_failures_at_the_shown_limit(monkeypatch, tmp_path, capsys, configuration, failed, count):
    print(f"{count} failures: the command prints the first five and points to summary.md")
    assert failed_watch(monkeypatch, tmp_path, configuration, failed) == 2
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == f"opvert: ExtractionFailed: {count} extraction failures"
    assert [line.split(" at ")[0] for line in lines[1:6]] == [f"  nfet_01v8 5/1 {p}" for p in watch.PARAMETERS]
    summary = tmp_path / "summary.md"
    last = f"  and 1 more; the full list is in {summary}" if count > 5 else f"  the full list is in {summary}"
    assert lines[6:] == [last]
    listed = [line for line in summary.read_text().splitlines() if line.startswith("- nfet_01v8 5/1 ")]
    assert len(listed) == count


def test_stopped_run_leaves_no_old_results(monkeypatch, tmp_path, capsys, configuration):
    print("a device watch stopped by a killed ngspice leaves neither the old nor a new coefficients.json")
    for name in ("coefficients.json", "summary.md", "coefficients.json.partial"):
        (tmp_path / name).write_text("from an earlier good run\n")

    def killed(*args, **kwargs):
        raise spice.SimulationError("ngspice was killed by signal SIGKILL (9)")
    monkeypatch.setattr(sweep, "run_sweep", killed)
    monkeypatch.setattr(config, "load", lambda path: configuration)
    assert cli.main(["devices", "configs/tt.toml", "--out", str(tmp_path)]) == 2
    assert "killed by signal SIGKILL" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]


def test_good_run_writes_both_results(monkeypatch, tmp_path, capsys, configuration):
    print("a device watch with no failure puts coefficients.json and summary.md in place, and no partial file")
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: synthetic_sweep(configuration))
    monkeypatch.setattr(config, "load", lambda path: configuration)
    assert cli.main(["devices", "configs/tt.toml", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["coefficients.json", "run", "summary.md"]
    assert baseline.read_coefficients(tmp_path / "coefficients.json").name == configuration.name


@pytest.fixture
def signoff_corner(monkeypatch, tmp_path):
    # a project folder with configs/tt.toml and the environment signoff gives a bench at tt
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "tt.toml").write_text('section = "tt"\n')
    header = tmp_path / "header.spice"
    header.write_text("* header\n.include /kit/combined/corners/tt.spice\n")
    monkeypatch.chdir(tmp_path)
    for name, value in (("SIGNOFF_HEADER", str(header)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_DIR", str(tmp_path / "out"))):
        monkeypatch.setenv(name, value)
    return tmp_path


def test_bench_prints_failing_figures_and_goes_on(monkeypatch, signoff_corner, capsys):
    print("the bench prints every figure with a failed sweep")
    bench_config = config.from_mapping("tt", {})
    monkeypatch.setattr(sweep, "run_sweep",
                        lambda *args, **kwargs: synthetic_sweep(bench_config, {(-40.0, "linear")}))
    assert cli.main(["bench", "replay"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
                   and not line.startswith("#"))
    assert int(printed["extraction_failures"]) == len(watch.PARAMETERS)
    assert float(printed["temperature_error_k"]) == 0.0
    assert not math.isnan(float(printed["vth_error_mv"]))


@pytest.mark.parametrize("simulated", [(-40.0, -40.0, 25.5, 25.0), (-39.0, -40.0, 25.0, 25.0)])
def test_temperature_error_is_the_worst_run(simulated):
    print("read-back error with unequal misses in either order")
    result = sweep.SweepResult((), {}, {}, {}, (-40.0, -40.0, 25.0, 25.0), simulated, {})
    assert result.temperature_error_k() == pytest.approx(max(abs(s - r) for s, r in zip(simulated, result.requested)))


def test_temperature_error_without_any_readback_fails():
    result = sweep.SweepResult((), {}, {}, {}, (25.0, 25.0), (None, None), {})
    with pytest.raises(sweep.spice.UnparsedLine):
        result.temperature_error_k()


def test_kelvin_slip_reads_back_as_273_15():
    print("a run given kelvin reads back 273.15 K away")
    result = sweep.SweepResult((), {}, {}, {}, (-40.0, 125.0), (233.15, 398.15), {})
    assert result.temperature_error_k() == pytest.approx(273.15)


@pytest.mark.parametrize("vgs", [np.arange(-0.4, 1.2, 0.005), np.arange(-0.3, 1.8 + 1e-9, 0.005)],
                         ids=["cut short", "late start"])
def test_truncated_gate_sweep_fails(vgs):
    print("a sweep that did not cover the whole gate range")
    with pytest.raises(sweep.spice.UnparsedLine):
        sweep.check_gate_sweep("linear_25.txt", vgs, 1.8)


def test_whole_gate_sweep_passes():
    sweep.check_gate_sweep("linear_25.txt", np.linspace(-0.4, 1.8, 441), 1.8)


def test_bench_baseline_counts_moves(monkeypatch, signoff_corner, capsys):
    print("the baseline bench against a baseline of the same run, then one with VTH moved by 2 mV")
    bench_config = config.from_mapping("tt", {})
    monkeypatch.setattr(sweep, "run_sweep", lambda *args, **kwargs: synthetic_sweep(bench_config))

    # write the baseline from the same synthetic run
    assert cli.main(["baseline", "configs/tt.toml"]) == 0
    stored = signoff_corner / "baseline" / "tt" / "devices.txt"
    assert stored.is_file()
    capsys.readouterr()
    assert cli.main(["bench", "baseline"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "moved = 0"

    # shift the stored VTH at 300 K by 2 mV
    lines = stored.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("vth "))
    fields = lines[row].split()
    fields[1] = f"{float(fields[1]) + 0.002:.4g}"
    lines[row] = " ".join(fields)
    stored.write_text("\n".join(lines) + "\n")
    assert cli.main(["bench", "baseline"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "moved = 4"
    assert any(line.startswith("# moved: nfet_01v8 5/1 vth p300") for line in out)


def test_bench_baseline_without_a_baseline_fails(signoff_corner, capsys, no_run):
    print("the baseline bench with no committed baseline for its corner")
    assert cli.main(["bench", "baseline"]) == 2
    assert "baseline/tt/devices.txt does not exist" in capsys.readouterr().err
