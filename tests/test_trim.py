import pytest

from warpi import trim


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


def test_first_step_of_the_slow_corner_lands_next_to_the_best_code():
    # The sign-off run's slow-corner reading at code 16: the typical table scaled to it puts
    # 60 GHz nearest code 7, where an average slope had sent the part to code 6.
    assert trim.first_step(57.5605e9) == 7


def test_nearer_neighbour_in_both_directions():
    # 60.25 GHz: the next code down in frequency lands at 59.92 GHz, nearer
    assert trim.nearer_neighbour(60.25e9, 15, table=linear_table) == 16
    # 59.75 GHz: the next code up lands at 60.08 GHz, nearer
    assert trim.nearer_neighbour(59.75e9, 15, table=linear_table) == 14


def test_nearer_neighbour_stays_when_already_nearest():
    assert trim.nearer_neighbour(60.10e9, 15, table=linear_table) == 15
    assert trim.nearer_neighbour(59.90e9, 15, table=linear_table) == 15


def test_shifted_part_keeps_its_true_step():
    # A slow part, all 5.6 % low: a relative step keeps it at the code that is in the window,
    # where an absolute code-16 slope would have moved it out.
    def slow(code):
        return 0.944 * trim.typical_frequency(code)

    code = min(range(32), key=lambda c: abs(slow(c) - 60e9))
    reading = slow(code) + 10e6
    chosen = trim.nearer_neighbour(reading, code)
    assert abs(slow(chosen) - 60e9) <= abs(slow(code) - 60e9)


def test_procedure_reaches_the_target_on_a_linear_part():
    readings = []

    def part(code):
        readings.append(code)
        return 64.1e9 - 290e6 * code

    found = trim.procedure(part)
    assert abs(found["error_mhz"]) <= 145
    assert readings[0] == 16
    assert len(readings) <= 3
