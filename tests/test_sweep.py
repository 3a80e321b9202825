"""Sweep runner checks on fabricated ngspice output"""

from pathlib import Path

import numpy as np
import pytest

from opvert import config, spice
from opvert.devices import sweep

CASES = Path(__file__).resolve().parent / "cases"
DEVICE = sweep.Device("sky130_fd_pr__nfet_01v8", 5, 1)
OXIDE = 'opvert oxide 1\n       toxe             4.148e-09\n     epsrox                   3.9\n'
OPTIONS = (CASES / "options_block_tt.txt").read_text()


@pytest.fixture
def configuration():
    return config.from_mapping("tt", {"fit_temperatures": [-40, 0, 25, 125], "unseen_temperatures": [55]})


def write_outputs(run_dir, configuration, skip=()):
    vgs = np.linspace(sweep.VGS_START, configuration.vdd, 441)
    for t in configuration.temperatures:
        for drain in sweep.DRAINS:
            if (t, drain) in skip:
                continue
            rows = ["v-sweep i(vm1)"] + [f"{v:.8e} {-1e-13 - 1e-4 * max(v - 0.6, 0):.8e}" for v in vgs]
            (Path(run_dir) / f"{drain}_{t:g}.txt").write_text("\n".join(rows) + "\n")


def fabricated_output(configuration, offset=0.0, order=None, oxide=OXIDE, missing_temperature=(),
                      options=OPTIONS):
    runs = [(t, d) for t in configuration.temperatures for d in sweep.DRAINS]
    lines = ["Note: Compatibility modes selected: hs a", oxide]
    for t, drain in order or runs:
        lines.append(f"opvert sweep t={t:g} drain={drain}")
        if (t, drain) not in missing_temperature:
            lines.append(f"Doing analysis at TEMP = {t + offset:.6f} and TNOM = 27.000000")
    lines.append(options)
    return "\n".join(lines) + "\n"


def fake_run(monkeypatch, tmp_path, output, errors="", returncode=0):
    run = spice.NgspiceRun(returncode, output, errors, tmp_path / "device_sweep.log")

    # hand every line to the caller's callback, as the real runner does
    def replay(deck_text, run_dir, name, on_line=None):
        for line in output.splitlines() if on_line else ():
            on_line(line)
        return run
    monkeypatch.setattr(spice, "run_ngspice", replay)


def test_whole_run_is_read(monkeypatch, tmp_path, configuration):
    print("a fabricated run with every output")
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration))
    result = sweep.run_sweep(configuration, tmp_path, (DEVICE,))
    assert result.failed == {} and result.temperature_error_k() == 0
    assert result.oxide_capacitance[DEVICE] == pytest.approx(3.9 * 8.8541878128e-12 / 4.148e-9)


def test_runs_out_of_order_fail(monkeypatch, tmp_path, configuration):
    runs = [(t, d) for t in configuration.temperatures for d in sweep.DRAINS]
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration, order=runs[1:] + runs[:1]))
    with pytest.raises(spice.SimulationError, match="expected order"):
        sweep.run_sweep(configuration, tmp_path, (DEVICE,))


def test_missing_oxide_fails(monkeypatch, tmp_path, configuration):
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration, oxide="opvert oxide 1\n toxe 4.1e-9\n"))
    with pytest.raises(spice.UnparsedLine, match="epsrox"):
        sweep.run_sweep(configuration, tmp_path, (DEVICE,))


@pytest.mark.parametrize("errors, returncode", [("Error: unknown subckt\n", 0), ("", 1)])
def test_error_with_every_output_fails_in_both_modes(monkeypatch, tmp_path, configuration, errors, returncode):
    print("an error that no missing output explains")
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration), errors, returncode)
    for strict in (True, False):
        with pytest.raises(spice.SimulationError):
            sweep.run_sweep(configuration, tmp_path, (DEVICE,), strict=strict)


def test_failed_run_stops_strict_and_is_recorded_otherwise(monkeypatch, tmp_path, configuration):
    print("one sweep that wrote nothing")
    write_outputs(tmp_path, configuration, skip={(25.0, "linear")})
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration), "Error: timestep too small\n", 1)
    with pytest.raises(spice.SimulationError, match="1 sweeps failed"):
        sweep.run_sweep(configuration, tmp_path, (DEVICE,))
    result = sweep.run_sweep(configuration, tmp_path, (DEVICE,), strict=False)
    assert list(result.failed) == [(25.0, "linear")]
    assert "timestep too small" in result.failed[(25.0, "linear")]


def test_killed_run_is_reported_by_signal(monkeypatch, tmp_path, configuration):
    print("a run killed by SIGKILL after writing every output")
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration), returncode=-9)
    for strict in (True, False):
        with pytest.raises(spice.SimulationError, match=r"^ngspice was killed by signal SIGKILL \(9\); see "):
            sweep.run_sweep(configuration, tmp_path, (DEVICE,), strict=strict)


def test_failed_sweep_of_a_killed_run_gives_the_signal(monkeypatch, tmp_path, configuration):
    print("one sweep that wrote nothing, in a run killed by SIGKILL")
    write_outputs(tmp_path, configuration, skip={(125.0, "saturation")})
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration), returncode=-9)
    with pytest.raises(spice.SimulationError,
                       match=r"1 sweeps failed, .*, and ngspice was killed by signal SIGKILL \(9\); see "):
        sweep.run_sweep(configuration, tmp_path, (DEVICE,))


def test_run_killed_part_way_gives_the_signal(monkeypatch, tmp_path, configuration):
    print("a run killed by SIGKILL before its last sweep started names the signal")
    output = fabricated_output(configuration)
    cut = output[:output.index(f"opvert sweep t={configuration.temperatures[-1]:g}")]
    fake_run(monkeypatch, tmp_path, cut, returncode=-9)
    with pytest.raises(spice.SimulationError, match=r"started \d+ of \d+ sweeps .*, and ngspice was killed by "
                                                    r"signal SIGKILL \(9\); see "):
        sweep.run_sweep(configuration, tmp_path, (DEVICE,))


def test_failed_sweep_of_a_clean_exit_gives_no_status(monkeypatch, tmp_path, configuration):
    print("one sweep that wrote nothing, in a run that exited with code 0")
    write_outputs(tmp_path, configuration, skip={(125.0, "saturation")})
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration))
    with pytest.raises(spice.SimulationError, match="1 sweeps failed") as failure:
        sweep.run_sweep(configuration, tmp_path, (DEVICE,))
    assert "ngspice exited" not in str(failure.value)


def test_run_without_temperature_line_is_failed(monkeypatch, tmp_path, configuration):
    write_outputs(tmp_path, configuration)
    output = fabricated_output(configuration, missing_temperature={(0.0, "saturation")})
    fake_run(monkeypatch, tmp_path, output)
    result = sweep.run_sweep(configuration, tmp_path, (DEVICE,), strict=False)
    assert list(result.failed) == [(0.0, "saturation")]


def test_kelvin_offset_reads_back(monkeypatch, tmp_path, configuration):
    print("every run simulated 273.15 K away from its request")
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration, offset=273.15))
    assert sweep.run_sweep(configuration, tmp_path, (DEVICE,)).temperature_error_k() == pytest.approx(273.15)


def test_options_of_another_configuration_fail(monkeypatch, tmp_path, configuration):
    print("a run that read back trapezoidal integration and reltol 1e-4")
    write_outputs(tmp_path, configuration)
    options = (CASES / "options_block_tt_trap.txt").read_text()
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration, options=options))
    for strict in (True, False):
        with pytest.raises(spice.OptionMismatch, match="TRAPEZOIDAL"):
            sweep.run_sweep(configuration, tmp_path, (DEVICE,), strict=strict)


def test_run_without_option_block_fails(monkeypatch, tmp_path, configuration):
    print("a run that printed no option block")
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration, options=""))
    with pytest.raises(spice.MissingOptions):
        sweep.run_sweep(configuration, tmp_path, (DEVICE,), strict=False)


def test_progress_line_per_temperature(monkeypatch, tmp_path, capsys, configuration):
    print("one progress line as each linear sweep starts")
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration))
    capsys.readouterr()
    sweep.run_sweep(configuration, tmp_path, (DEVICE,))
    assert capsys.readouterr().out.splitlines() == [
        "  sweep -40 C (1 of 5)", "  sweep 0 C (2 of 5)", "  sweep 25 C (3 of 5)",
        "  sweep 125 C (4 of 5)", "  sweep 55 C (5 of 5)"]


def test_quiet_run_prints_nothing(monkeypatch, tmp_path, capsys, configuration):
    print("no progress lines when asked to be quiet")
    write_outputs(tmp_path, configuration)
    fake_run(monkeypatch, tmp_path, fabricated_output(configuration))
    capsys.readouterr()
    sweep.run_sweep(configuration, tmp_path, (DEVICE,), quiet=True)
    assert capsys.readouterr().out == ""
