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
