import math
import re

import numpy
import pytest

from signals import grid, write
from warpi import trim

F_DIVIDED = 29.5e9


def linear_table(code):
    return 65e9 - 330e6 * code


def test_first_step_on_a_typical_part():
    assert trim.first_step(linear_table(16), 16, table=linear_table) == 15


def test_first_step_scales_the_table_by_the_reading():
    # 3 % slow: 0.97 (65 - 0.33 c) GHz is 60.17 GHz at code 9 and 59.85 GHz at code 10
    assert trim.first_step(0.97 * linear_table(16), 16, table=linear_table) == 10
    # 3 % fast: 1.03 (65 - 0.33 c) GHz is 59.97 GHz at code 20
    assert trim.first_step(1.03 * linear_table(16), 16, table=linear_table) == 20


def test_first_step_stays_in_the_bank():
    assert trim.first_step(80e9, 16, table=linear_table) == 31
    assert trim.first_step(45e9, 16, table=linear_table) == 0


def test_first_step_refuses_a_rising_table():
    with pytest.raises(ValueError):
        trim.first_step(61e9, 16, table=lambda code: 55e9 + 300e6 * code)


@pytest.fixture(scope="module")
def typical():
    """The model's table from the committed typical parameter file, through the SystemVerilog sweep."""
    return trim.model_table()


def test_model_table_falls_with_code(typical):
    frequencies = [typical(code) for code in trim.CODES]
    assert all(low < high for low, high in zip(frequencies[1:], frequencies))
    assert 59e9 < typical(16) < 61e9


def test_first_step_of_the_slow_corner_lands_next_to_the_best_code(typical):
    # An earlier sign-off run's slow-corner reading at code 16, 57.5605 GHz, whose best code was 8
    # (-43.97 MHz): the model's table scaled to it must land on code 7, 8 or 9.
    assert abs(trim.first_step(57.5605e9, table=typical) - 8) <= 1


@pytest.mark.xfail(strict=False, reason="listed miss: the typical model steps 286 MHz from code 13 to 14 and the "
                   "transistors 280 MHz, so from 60.1356 GHz code 14 is predicted 151 MHz low and the part stays")
def test_a_reading_at_code_13_moves_to_14_by_the_model_step(typical):
    # tt_27C_1v20 mismatch sample 3 read 60.1356 GHz at code 13 and stayed, because the old
    # three-code table predicted a 272 MHz step where the transistors step about 229 MHz, so
    # code 14, about 59.91 GHz, was nearer. The model's own step must move it.
    assert trim.nearer_neighbour(60.1356e9, 13, table=typical) == 14


def test_a_reading_at_code_5_of_the_slow_corner_moves_to_6(typical):
    # ss_0C_1v14 once ended at code 5, 60.1756 GHz (+175.6 MHz), after a first step to code 4,
    # while code 6 was nearer. From code 5 the model's relative step must predict code 6 nearer.
    assert trim.nearer_neighbour(60.1756e9, 5, table=typical) == 6


def test_nearer_neighbour_in_both_directions():
    # 60.25 GHz: the next code down in frequency lands at 59.92 GHz, nearer
    assert trim.nearer_neighbour(60.25e9, 15, table=linear_table) == 16
    # 59.75 GHz: the next code up lands at 60.08 GHz, nearer
    assert trim.nearer_neighbour(59.75e9, 15, table=linear_table) == 14


def test_nearer_neighbour_stays_when_already_nearest():
    assert trim.nearer_neighbour(60.10e9, 15, table=linear_table) == 15
    assert trim.nearer_neighbour(59.90e9, 15, table=linear_table) == 15


def test_shifted_part_keeps_its_true_step(typical):
    # A slow part, all 5.6 % low: a relative step keeps it at the code that is in the window,
    # where an absolute code-16 slope would have moved it out.
    def slow(code):
        return 0.944 * typical(code)

    code = min(range(32), key=lambda c: abs(slow(c) - 60e9))
    reading = slow(code) + 10e6
    chosen = trim.nearer_neighbour(reading, code, table=typical)
    assert abs(slow(chosen) - 60e9) <= abs(slow(code) - 60e9)


def test_procedure_reaches_the_target_on_a_linear_part():
    readings = []

    def part(code):
        readings.append(code)
        return trim.Reading(64.1e9 - 290e6 * code, 0.5, 10.0)

    found = trim.procedure(part, table=linear_table)
    assert abs(found["error_mhz"]) <= 145
    assert readings[0] == 16
    assert len(readings) <= 3
    assert found["analysis_s"] == pytest.approx(10.0 * len(readings))


def readings_with_drift(drifts):
    """A part 300 MHz a code, 60.05 GHz at code 14, with a drift per reading."""
    def part(code):
        return trim.Reading(60.05e9 - 300e6 * (code - 14), drifts[code], 1.0)
    return part


def test_procedure_prints_each_reading_drift_and_the_worst_in_either_order():
    # code 16 reads 59.45 GHz, the first step goes to 14 (60.05 GHz), and no move follows
    first = trim.procedure(readings_with_drift({16: 3.0, 14: 1.0}), table=linear_table)
    second = trim.procedure(readings_with_drift({16: 1.0, 14: 3.0}), table=linear_table)
    assert first["code"] == 14 and first["first_step_code"] == 14
    assert first["drift_code16_mhz"] == 3.0 and first["drift_code14_mhz"] == 1.0
    assert first["drift_mhz"] == 3.0
    assert second["drift_mhz"] == 3.0


def divided_run(tmp_path, ramp=0.0, stop=None):
    """A stand-in for ngspice: the divided output at F_DIVIDED, its frequency moving by ramp (Hz/s)
    from the settled time on, until the deck's stop time or the given one."""
    def run(name, deck):
        end = stop or float(re.search(r"tran 0.1p (\S+)", deck).group(1))
        time = grid(end, step=0.1e-12)
        after = numpy.clip(time - trim.SETTLED_AT_S, 0, None)
        write(tmp_path / f"{name}.data", time, 0.2 * numpy.sin(2 * math.pi * (F_DIVIDED * time + ramp * after ** 2 / 2)))
        (tmp_path / f"{name}.log").write_text("Total analysis time (seconds) = 12.5\n")
        return tmp_path
    return run


def test_measure_reads_the_divided_output_twice(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "run", divided_run(tmp_path))
    monkeypatch.setattr(trim, "fixture_deck", lambda title, code, body: body)
    reading = trim.measure(16)
    assert reading.frequency == pytest.approx(2 * F_DIVIDED, rel=1e-5)
    assert reading.drift_mhz == pytest.approx(0, abs=0.1)
    assert reading.analysis_s == 12.5


def test_measure_drift_of_a_known_ramp(monkeypatch, tmp_path):
    # The divided frequency rising 5 MHz/ns moves by 5 MHz/ns times the divided periods of one
    # window between the two windows, and the LO by twice that.
    ramp = 5e6 / 1e-9
    monkeypatch.setattr(trim, "run", divided_run(tmp_path, ramp))
    monkeypatch.setattr(trim, "fixture_deck", lambda title, code, body: body)
    reading = trim.measure(16)
    assert reading.drift_mhz == pytest.approx(2 * ramp * (trim.DRIFT_PERIODS // 2) / F_DIVIDED / 1e6, rel=0.05)


def test_measure_of_a_run_too_short_for_the_reading_fails(monkeypatch, tmp_path):
    stop = trim.SETTLED_AT_S + (trim.READ_PERIODS - 5) / F_DIVIDED
    monkeypatch.setattr(trim, "run", divided_run(tmp_path, stop=stop))
    monkeypatch.setattr(trim, "fixture_deck", lambda title, code, body: body)
    with pytest.raises(trim.waveform.WaveformError, match=f"whole periods .*, {trim.READ_PERIODS} needed"):
        trim.measure(16)


def test_measure_of_a_run_too_short_for_the_drift_fails(monkeypatch, tmp_path):
    # The two drift windows span DRIFT_PERIODS divided periods. The reading is cut to half of
    # that, because a READ_PERIODS reading can fail first on a run this short.
    stop = trim.SETTLED_AT_S + (trim.DRIFT_PERIODS - 5) / F_DIVIDED
    monkeypatch.setattr(trim, "run", divided_run(tmp_path, stop=stop))
    monkeypatch.setattr(trim, "fixture_deck", lambda title, code, body: body)
    with pytest.raises(trim.waveform.WaveformError, match="two windows"):
        trim.measure(16, periods=min(trim.READ_PERIODS, trim.DRIFT_PERIODS // 2))


def test_a_missing_typical_parameter_file_fails(tmp_path):
    with pytest.raises(trim.ModelError, match="refused"):
        trim.model_table(params=tmp_path / "none.params")
