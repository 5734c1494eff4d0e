import math

import numpy
import pytest

from signals import grid
from warpi import phase_noise
from warpi.waveform import WaveformError

F0 = 60e9
PERIOD = 1 / F0


def tank(charge, at=0.5e-9, capacitance=100e-15, amplitude=0.5, gamma=0.8):
    """An ideal tank's waveform whose phase jumps by gamma * charge / q_max at a time."""
    time = grid(1.5e-9)
    step = gamma * charge / (capacitance * amplitude)
    phase = 2 * math.pi * F0 * time + numpy.where(time > at, step, 0.0)
    return (time, amplitude * numpy.sin(phase)), step


def test_known_tank_phase_step():
    reference, _ = tank(0.0)
    perturbed, step = tank(2e-15)
    found = phase_noise.phase_step(reference, perturbed, 0.6e-9, PERIOD)
    assert found == pytest.approx(step, rel=1e-3)


def test_doubled_charge_doubles_the_step():
    reference, _ = tank(0.0)
    single = phase_noise.phase_step(reference, tank(2e-15)[0], 0.6e-9, PERIOD)
    double = phase_noise.phase_step(reference, tank(4e-15)[0], 0.6e-9, PERIOD)
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_negative_charge_gives_a_lagging_step():
    reference, _ = tank(0.0)
    lagging = phase_noise.phase_step(reference, tank(-2e-15)[0], 0.6e-9, PERIOD)
    assert lagging < 0


def test_missing_waveform_fails():
    reference, _ = tank(0.0)
    empty = (numpy.array([0.0, 1e-12]), numpy.array([0.0, 0.0]))
    with pytest.raises(WaveformError):
        phase_noise.phase_step(reference, empty, 0.6e-9, PERIOD)


def test_estimate_known_answer():
    # Gamma_rms/q_max = 1e13 rad/C and 10 pA/sqrt(Hz): 1e26 * 1e-22 / (2 * (2 pi 1e6)^2)
    found = phase_noise.estimate([1e13, -1e13], 10e-12, 1e6)
    expected = 10 * math.log10(1e26 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert found == pytest.approx(expected, abs=1e-9)


def test_estimate_doubled_noise_adds_six_db():
    low = phase_noise.estimate([1e13], 10e-12)
    high = phase_noise.estimate([1e13], 20e-12)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_sensitivity_refuses_zero_charge():
    with pytest.raises(ValueError):
        phase_noise.sensitivity([0.1], 0.0)


def fake_simulations(monkeypatch, folder, fail_once=(), fail_always=(), reference_stop=None):
    """simulate() replaced by an ideal tank whose phase steps by a known amount at each injection."""
    calls = []

    def simulate(name, stop, pulse_at=None):
        calls.append(name)
        if any(name == f"pn_phase{phase:02d}" for phase in fail_once) or \
                any(name.startswith(f"pn_phase{phase:02d}") for phase in fail_always):
            raise phase_noise.SimulationError(f"ngspice failed on {name}: Timestep too small")
        if pulse_at is None and reference_stop:
            stop = reference_stop
        time = grid(stop, step=0.1e-12)
        step = 0.0 if pulse_at is None else 0.02 * math.cos(2 * math.pi * F0 * pulse_at)
        phase = 2 * math.pi * F0 * time + numpy.where(time > (pulse_at or stop), step, 0.0)
        return phase_noise.Run(time, 0.5 * numpy.sin(phase), 2.0)

    monkeypatch.setattr(phase_noise, "simulate", simulate)
    monkeypatch.setattr(phase_noise, "noise_density", lambda: (50e-12, 1.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return calls


def test_a_phase_stopped_by_the_timestep_is_run_once_more(monkeypatch, capsys, tmp_path):
    calls = fake_simulations(monkeypatch, tmp_path, fail_once=(5,))
    assert phase_noise.main() == 0
    assert "pn_phase05_retry" in calls
    assert "pn_1mhz_dbc" in capsys.readouterr().out


def test_a_phase_that_fails_twice_fails_the_bench(monkeypatch, capsys, tmp_path):
    fake_simulations(monkeypatch, tmp_path, fail_always=(5,))
    assert phase_noise.main() == 1
    assert "pn_phase05_retry" in capsys.readouterr().err


def test_the_reference_prints_its_drift_and_the_cost(monkeypatch, capsys, tmp_path):
    fake_simulations(monkeypatch, tmp_path)
    assert phase_noise.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["drift_mhz"]) == pytest.approx(0, abs=0.01)
    assert float(printed["f0_ghz"]) == pytest.approx(60, rel=1e-6)
    assert float(printed["analysis_s"]) == pytest.approx(1.0 + 2.0 * (1 + phase_noise.PHASES))
    assert float(printed["cpu_s"]) >= 0
    isf = (tmp_path / "pn_isf.csv").read_text().splitlines()
    assert isf[0] == "phase_index,phase_rad,step_rad,isf_rad_per_c"
    assert len(isf) == 1 + phase_noise.PHASES


def test_injections_start_once_the_loop_has_settled(monkeypatch, tmp_path):
    calls = []
    fake_simulations(monkeypatch, tmp_path)
    simulate = phase_noise.simulate

    def recorded(name, stop, pulse_at=None):
        calls.append(pulse_at)
        return simulate(name, stop, pulse_at)

    monkeypatch.setattr(phase_noise, "simulate", recorded)
    assert phase_noise.main() == 0
    injections = [at for at in calls if at is not None]
    assert len(injections) == phase_noise.PHASES
    assert min(injections) >= phase_noise.SETTLE_S - phase_noise.PULSE_S
    assert max(injections) - min(injections) < PERIOD


def test_a_reference_too_short_for_the_drift_fails(monkeypatch, capsys, tmp_path):
    short = phase_noise.SETTLE_S + (2 * phase_noise.DRIFT_PERIODS - 10) / F0
    fake_simulations(monkeypatch, tmp_path, reference_stop=short)
    assert phase_noise.main() == 1
    assert "whole periods" in capsys.readouterr().err
