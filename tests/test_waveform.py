import math
from pathlib import Path

import numpy
import pytest

from signals import grid, write
from warpi import waveform
from warpi.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_frequency_known_answer():
    time = grid(4e-9)
    value = numpy.sin(2 * math.pi * 60.123e9 * time + 0.3)
    found = waveform.frequency(time, value, 1e-9, periods=100)
    assert found == pytest.approx(60.123e9, rel=2e-6)


def test_frequency_of_half_rate_signal_is_half():
    time = grid(8e-9)
    value = numpy.sin(2 * math.pi * 30e9 * time)
    assert waveform.frequency(time, value, 1e-9, periods=100) == pytest.approx(30e9, rel=2e-6)


def test_falling_crossings_are_not_rising_ones():
    time = grid(1e-9)
    value = numpy.sin(2 * math.pi * 10e9 * time)
    rising = waveform.crossings(time, value, rising=True)
    falling = waveform.crossings(time, value, rising=False)
    assert rising[0] == pytest.approx(1e-10, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-10, abs=1e-13)


def test_too_few_periods_fail():
    time = grid(1e-9)
    with pytest.raises(WaveformError, match="periods"):
        waveform.frequency(time, numpy.sin(2 * math.pi * 60e9 * time), periods=100)


def test_amplitude_and_envelope():
    time = grid(3e-9)
    tau = 0.2e-9
    size = 0.5 * (1 - numpy.exp(-time / tau))
    value = size * numpy.sin(2 * math.pi * 60e9 * time)
    assert waveform.amplitude(time, value, 2.5e-9) == pytest.approx(0.5, rel=1e-3)
    reached = waveform.envelope_reaches(time, value, 0.45)
    assert reached == pytest.approx(tau * math.log(10), abs=1 / 60e9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        waveform.read(tmp_path / "absent.data")


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="unreadable"):
        waveform.read(CASES / "garbled_wave.data")


def test_backward_time_fails():
    with pytest.raises(WaveformError, match="time runs backwards"):
        waveform.read(CASES / "time_backwards.data")


def test_repeated_time_keeps_the_last_row(tmp_path):
    (tmp_path / "repeat.data").write_text("0 0.0\n1e-12 0.1\n1e-12 0.2\n2e-12 0.3\n")
    time, (value,) = waveform.read(tmp_path / "repeat.data")
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(value) == [0.0, 0.2, 0.3]


def test_wrong_column_count_fails(tmp_path):
    time = grid(1e-10)
    write(tmp_path / "two.data", time, time, time)
    with pytest.raises(WaveformError, match="expected 3 vectors"):
        waveform.read(tmp_path / "two.data", 3)


def test_not_a_number_fails(tmp_path):
    time = grid(1e-10)
    value = numpy.zeros_like(time)
    value[5] = numpy.nan
    write(tmp_path / "nan.data", time, value)
    with pytest.raises(WaveformError, match="not a number"):
        waveform.read(tmp_path / "nan.data")


def chirp(ramp, stop=4e-9, f0=60e9, start=0.0):
    """A sine whose frequency moves linearly by ramp (Hz/s) from start on."""
    time = grid(stop)
    after = numpy.clip(time - start, 0, None)
    return time, numpy.sin(2 * math.pi * (f0 * time + ramp * after ** 2 / 2))


def test_last_windows_of_a_known_ramp():
    # A window's mean frequency on a linear ramp is the frequency at its centre, so the later
    # window reads the ramp times 50 periods higher.
    ramp = 20e6 / 1e-9
    time, value = chirp(ramp)
    early, late = waveform.last_windows(time, value, 2e-9, periods=50)
    assert late - early == pytest.approx(ramp * 50 / 60e9, rel=0.02)
    centre = time[-1] - 75 / 60e9
    assert early == pytest.approx(60e9 + ramp * centre, rel=1e-4)


def test_last_windows_of_a_falling_frequency():
    ramp = -20e6 / 1e-9
    time, value = chirp(ramp)
    early, late = waveform.last_windows(time, value, 2e-9, periods=50)
    assert late < early
    assert early - late == pytest.approx(-ramp * 50 / 60e9, rel=0.02)


def test_last_windows_need_two_whole_windows_after_start():
    time, value = chirp(0.0, stop=3.6e-9)
    with pytest.raises(WaveformError, match="needed for two windows"):
        waveform.last_windows(time, value, 2e-9, periods=50)
    early, late = waveform.last_windows(*chirp(0.0, stop=3.8e-9), 2e-9, periods=50)
    assert late == pytest.approx(early, rel=1e-6)


def test_frequency_of_the_first_periods_only():
    # 60 GHz until 31.5 periods after 1 ns, then 62 GHz
    time = grid(3e-9)
    change = 1e-9 + 31.5 / 60e9
    phase = numpy.where(time < change, 60e9 * time, 60e9 * change + 62e9 * (time - change))
    value = numpy.sin(2 * math.pi * phase)
    assert waveform.frequency(time, value, 1e-9, periods=30, first=True) == pytest.approx(60e9, rel=1e-5)
    assert waveform.frequency(time, value, 1e-9, periods=30) > 61e9


def test_settling_time_of_an_exponential():
    times = numpy.linspace(0, 3e-9, 181)
    envelope = 0.5 * (1 - numpy.exp(-times / 0.3e-9))
    assert waveform.settling_time(times, envelope, 0.5) == pytest.approx(0.3e-9 * math.log(50), rel=2e-3)


def test_settling_time_of_a_ring_takes_its_last_exit():
    # overshoot that rings down as 0.3 exp(-t / 0.5 ns) cos(2 pi t / 1 ns), last outside 2 %
    # near the peak before the envelope of the ring falls under 0.02
    times = numpy.linspace(0, 6e-9, 3601)
    ring = 0.3 * numpy.exp(-times / 0.5e-9) * numpy.cos(2 * math.pi * times / 1e-9)
    found = waveform.settling_time(times, 1 + ring, 1.0)
    outside = times[numpy.abs(ring) > 0.02]
    assert found == pytest.approx(outside[-1], abs=2e-12)
    assert 0.3 * math.exp(-found / 0.5e-9) > 0.02


def test_settling_time_of_an_envelope_that_ends_outside_fails():
    times = numpy.linspace(0, 3e-9, 181)
    with pytest.raises(waveform.NotSettled, match="off its final"):
        waveform.settling_time(times, 0.5 * (1 - numpy.exp(-times / 1e-9)), 0.5)
