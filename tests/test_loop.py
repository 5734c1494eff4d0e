import math

import numpy
import pytest

from signals import grid, write
from warpi import figures, waveform
from warpi.waveform import WaveformError

F_LO = 60e9
STEP_S = figures.LOOP_STEP_S


def second_order(time, damping, natural_hz=1e9):
    """Unit step response of a second-order loop, starting at the bench's step time."""
    after = numpy.clip(time - STEP_S, 0, None)
    omega = 2 * math.pi * natural_hz
    ringing = omega * math.sqrt(1 - damping ** 2)
    return 1 - numpy.exp(-damping * omega * after) * (numpy.cos(ringing * after) + damping / math.sqrt(1 - damping ** 2) * numpy.sin(ringing * after))


def overshoot(damping):
    return 100 * math.exp(-damping * math.pi / math.sqrt(1 - damping ** 2))


def loop_folder(folder, damping=0.5, step=0.1, level=0.7, stop=STEP_S + 5 * figures.LOOP_WINDOW_S, drift=0.0, ramp=0.0):
    """drift moves the envelope before the step (V/ns), ramp the frequency after it (Hz/s)."""
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(stop)
    size = level * (1 + step * second_order(time, damping)) + drift * numpy.minimum(time - STEP_S, 0) / 1e-9
    after = numpy.clip(time - STEP_S, 0, None)
    differential = size * numpy.sin(2 * math.pi * (F_LO * time + ramp * after ** 2 / 2) + 0.4)
    write(folder / "loop_wave.data", time, differential, 0.5 + 0 * time)
    return folder


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_overshoot_of_a_known_second_order_loop(tmp_path, damping):
    found = figures.loop(loop_folder(tmp_path, damping))
    assert found["overshoot_pct"] == pytest.approx(overshoot(damping), abs=0.5)
    assert found["step_pct"] == pytest.approx(10, abs=0.1)
    assert found["before_mv"] == pytest.approx(700, rel=1e-3)


def test_a_step_down_gives_the_same_overshoot(tmp_path):
    up = figures.loop(loop_folder(tmp_path / "up", 0.4, step=0.1))
    down = figures.loop(loop_folder(tmp_path / "down", 0.4, step=-0.1))
    assert down["overshoot_pct"] == pytest.approx(up["overshoot_pct"], abs=0.5)
    assert down["step_pct"] == pytest.approx(-10, abs=0.1)


def test_a_loop_that_does_not_follow_fails(tmp_path):
    with pytest.raises(WaveformError, match="did not follow"):
        figures.loop(loop_folder(tmp_path, step=0.005))


def test_a_drifting_baseline_fails(tmp_path):
    with pytest.raises(WaveformError, match="still drifts"):
        figures.loop(loop_folder(tmp_path, drift=0.06))


def test_a_run_that_stops_early_fails(tmp_path):
    with pytest.raises(WaveformError, match="after the step"):
        figures.loop(loop_folder(tmp_path, stop=STEP_S + figures.LOOP_WINDOW_S))


def test_drift_after_the_step(tmp_path):
    # a 10 MHz/ns ramp moves the frequency by 10 MHz/ns times the 50 periods between the windows
    ramp = 10e6 / 1e-9
    found = figures.loop(loop_folder(tmp_path / "up", ramp=ramp))
    down = figures.loop(loop_folder(tmp_path / "down", ramp=-ramp))
    assert found["drift_mhz"] == pytest.approx(ramp * figures.DRIFT_PERIODS / F_LO / 1e6, rel=0.05)
    assert down["drift_mhz"] == pytest.approx(found["drift_mhz"], rel=0.05)
    assert figures.loop(loop_folder(tmp_path / "flat"))["drift_mhz"] == pytest.approx(0, abs=0.05)


def test_missing_loop_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        figures.loop(tmp_path)


def test_envelope_interpolates_between_samples():
    time = grid(0.5e-9, step=1e-12)
    value = 0.3 * numpy.sin(2 * math.pi * F_LO * time + 1.0) + 0.05
    _, size = waveform.envelope(time, value)
    assert size == pytest.approx(0.3, rel=2e-3)
    assert waveform.amplitude(time, value) < 0.3
