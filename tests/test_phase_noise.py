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
