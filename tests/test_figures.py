import math
from pathlib import Path

import numpy
import pytest

from signals import grid, write
from warpi import figures, waveform
from warpi.waveform import WaveformError

F_LO = 60e9
TAU = 0.25e-9
# en crosses its half level in the middle of the deck's 50 ps edge
T_EN = figures.EDGE_S + 25e-12
CASES = Path(__file__).parent / "cases"

# long enough for the ratio window after the settling, and for the settled run's drift windows
LO_STOP_S = max(figures.SETTLED_AT_S + figures.RATIO_S, figures.SETTLED_S + (2 * figures.DRIFT_PERIODS + 2) / F_LO) + 0.1e-9


def lo_folder(folder, divider_hz=F_LO / 2, vce=({3: 1.47}, {15: 1.42}), settled_size=0.25, settled_tau=None, stop=LO_STOP_S):
    """Both lo runs. vce maps columns to peak collector-emitter voltages, settled run first."""
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(stop)
    on = numpy.clip(time - T_EN, 0, None)
    size = 0.25 * (1 - numpy.exp(-on / TAU))
    phase = 2 * math.pi * F_LO * time
    vectors = {
        "c_p": 1.2 + 2 * size * numpy.sin(phase), "c_n": 1.2 - 1.9 * size * numpy.sin(phase),
        "b_p": 0.9 - 0.8 * size * numpy.sin(phase), "b_n": 0.9 + 0.8 * size * numpy.sin(phase),
        "e": 0.12 + 0 * time,
        "lo_p": 0.35 + size * numpy.sin(phase), "lo_n": 0.35 - size * numpy.sin(phase),
        "div_p": 1.1 + 0.2 * numpy.sin(2 * math.pi * divider_hz * time), "div_n": 1.1 - 0.2 * numpy.sin(2 * math.pi * divider_hz * time),
        "en": numpy.where(time < T_EN - 25e-12, 0.0, numpy.where(time > T_EN + 25e-12, 1.2, (time - T_EN + 25e-12) / 50e-12 * 1.2)),
        "en_buf": 0.64 * numpy.clip((time - T_EN) / 0.2e-9, 0, 1),
        "vsup": 1.2 + 0 * time, "isup": -0.02 + 0 * time, "vtail": 0.45 + 0 * time,
    }
    write(folder / "lo_wave.data", time, *(vectors[name] for name in figures.LO_VECTORS))
    held = settled_size * (1 - numpy.exp(-time / settled_tau)) if settled_tau else settled_size + 0 * time
    settled = {
        "c_p": 1.2 + 2 * held * numpy.sin(phase), "c_n": 1.2 - 1.9 * held * numpy.sin(phase),
        "e": 0.12 + 0 * time, "lo_p": 0.35 + held * numpy.sin(phase), "lo_n": 0.35 - held * numpy.sin(phase),
        "vtail": 0.6 + 0 * time, "en_buf": 0.64 + 0 * time,
        "i_lc_p": 1.5e-3 + 0 * time, "i_lc_n": 1.5e-3 + 0 * time, "i_lb_p": -0.01e-3 + 0 * time, "i_lb_n": -0.01e-3 + 0 * time,
    }
    write(folder / "lo_settled.data", time, *(settled[name] for name in figures.SETTLED_VECTORS))

    # Only the extremes of the pull-down and vce files are read, so they go on a coarse grid that
    # holds each peak's own time. Their 40 columns on the full grid would dominate the test time.
    coarse = grid(stop, step=5e-12)
    write(folder / "lo_pulldown.data", coarse, 3e-3 + 0 * coarse, 2.5e-3 + 0 * coarse)

    # peaks at 1 ns in the settled run and at 3 ns in the enable run
    for run, peaks, at in (("settled", vce[0], 1e-9), ("enable", vce[1], 3e-9)):
        vce_time = numpy.union1d(coarse, [at])
        columns = [0.9 + 0 * vce_time for _ in range(figures.VCE_COLUMNS)]
        for column, peak in peaks.items():
            columns[column] = numpy.interp(vce_time, [0, at, stop], [0.5, peak, 0.5])
        write(folder / f"lo_vce_{run}.data", vce_time, *columns)
    return folder


def test_lo_known_answers(tmp_path):
    found = figures.lo(lo_folder(tmp_path))
    assert found["swing_mv"] == pytest.approx(500, rel=1e-3)
    assert found["divide_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert found["power_mw"] == pytest.approx(24.0, rel=1e-6)
    assert found["t90_ns"] == pytest.approx(TAU * math.log(10) * 1e9, abs=0.02)
    assert found["base_ratio_p"] == pytest.approx(0.4, rel=1e-3)
    assert found["en_buf_t90_ns"] == pytest.approx(0.18, abs=0.01)
    assert found["buffer_transfer"] == pytest.approx(0.5 / 0.975, rel=2e-3)
    assert found["collector_mismatch_pct"] == pytest.approx(100 * 0.1 / 1.95, rel=2e-3)
    assert found["tail_ma"] == pytest.approx(3.02, rel=1e-3)
    assert found["pulldown_n_min_ma"] == pytest.approx(2.5, rel=1e-6)
    assert found["drift_mhz"] == pytest.approx(0, abs=0.01)


def test_lo_swing_and_t90_take_the_settled_run(tmp_path):
    found = figures.lo(lo_folder(tmp_path, settled_size=0.26))
    assert found["swing_mv"] == pytest.approx(520, rel=1e-3)
    assert found["t90_ns"] == pytest.approx(-TAU * math.log(1 - 0.9 * 0.26 / 0.25) * 1e9, abs=0.02)
    with pytest.raises(WaveformError, match="never reaches"):
        figures.lo(lo_folder(tmp_path / "high", settled_size=0.6))


def test_lo_settle_from_the_en_edge(tmp_path):
    # 3.9 x 0.25 (1 - exp(-t / tau)) is within 2 % of its final 0.975 from tau ln 50 after en
    found = figures.lo(lo_folder(tmp_path))
    assert found["settle_enable_ns"] == pytest.approx(TAU * math.log(50) * 1e9, abs=0.01)
    assert found["settle_settled_ns"] < 0.05
    assert found["settle_ns"] == pytest.approx(found["settle_enable_ns"])


def test_lo_settle_takes_the_later_run(tmp_path):
    # the settled run rising with a 0.4 ns time constant from t = 0 settles after the enable run
    found = figures.lo(lo_folder(tmp_path, settled_tau=0.4e-9))
    assert found["settle_settled_ns"] == pytest.approx(0.4 * math.log(50), abs=0.01)
    assert found["settle_ns"] == pytest.approx(found["settle_settled_ns"])
    assert found["settle_ns"] > found["settle_enable_ns"]


def test_lo_settle_is_left_out_when_a_run_ends_outside_the_band(tmp_path, capsys):
    # the enable run ends 3.8 % under the settled amplitude, so it never settles onto it
    found = figures.lo(lo_folder(tmp_path, settled_size=0.26))
    assert "settle_ns" not in found and "settle_enable_ns" not in found
    assert "settle_settled_ns" in found
    assert "no settle_enable_ns" in capsys.readouterr().err


def test_lo_vce_takes_the_higher_run_in_either_order(tmp_path):
    settled = figures.lo(lo_folder(tmp_path / "a", vce=({3: 1.47}, {15: 1.42})))
    enable = figures.lo(lo_folder(tmp_path / "b", vce=({3: 1.42}, {15: 1.47})))
    assert settled["vce_peak_v"] == pytest.approx(1.47, abs=1e-3)
    assert enable["vce_peak_v"] == pytest.approx(1.47, abs=1e-3)
    assert settled["vce_peak_settled_v"] == pytest.approx(1.47, abs=1e-3)
    assert settled["vce_peak_enable_v"] == pytest.approx(1.42, abs=1e-3)
    assert enable["vce_peak_settled_v"] == pytest.approx(1.42, abs=1e-3)
    assert enable["vce_peak_enable_v"] == pytest.approx(1.47, abs=1e-3)


def test_lo_vce_takes_the_highest_column_in_either_order(tmp_path):
    first = figures.lo(lo_folder(tmp_path / "a", vce=({0: 1.47, 18: 1.31}, {1: 1.20})))
    last = figures.lo(lo_folder(tmp_path / "b", vce=({0: 1.31, 18: 1.47}, {1: 1.20})))
    assert first["vce_peak_settled_v"] == pytest.approx(1.47, abs=1e-3)
    assert last["vce_peak_settled_v"] == pytest.approx(1.47, abs=1e-3)


def test_lo_missing_settled_vce_fails(tmp_path):
    folder = lo_folder(tmp_path)
    (folder / "lo_vce_settled.data").unlink()
    with pytest.raises(WaveformError, match="lo_vce_settled.data: no waveform file"):
        figures.lo(folder)


def test_lo_garbled_or_short_vce_fails(tmp_path):
    folder = lo_folder(tmp_path)
    (folder / "lo_vce_enable.data").write_text((CASES / "garbled_wave.data").read_text())
    with pytest.raises(WaveformError, match="unreadable"):
        figures.lo(folder)
    time = grid(1e-10)
    write(folder / "lo_vce_enable.data", time, time, time)
    with pytest.raises(WaveformError, match=f"expected {figures.VCE_COLUMNS} vectors"):
        figures.lo(folder)


def test_lo_ratio_window_must_follow_the_settling(tmp_path):
    with pytest.raises(WaveformError, match="before the loop has settled"):
        figures.lo(lo_folder(tmp_path, stop=figures.SETTLED_AT_S + figures.RATIO_S - 0.1e-9))


def test_lo_divide_ratio_of_a_wrong_divider(tmp_path):
    found = figures.lo(lo_folder(tmp_path, divider_hz=F_LO / 3))
    assert found["divide_ratio"] == pytest.approx(3.0, abs=1e-3)


def test_lo_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        figures.lo(tmp_path)


def test_lo_main_reports_failure(tmp_path, capsys):
    assert figures.main(["figures", "lo", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def range_stop(table, periods=max(100, 2 * figures.DRIFT_PERIODS) + 4):
    """End of a run that holds the frequency's 100 periods and both drift windows after the settling."""
    return figures.SETTLED_AT_S + periods / min(table.values())


def range_folder(folder, table, ramps=None, stop=None):
    """Each code at its frequency, rising by its ramp (Hz/s) from the settled time on."""
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(stop or range_stop(table), step=0.1e-12)
    for code, frequency in table.items():
        after = numpy.clip(time - figures.SETTLED_AT_S, 0, None)
        ramp = (ramps or {}).get(code, 0.0)
        write(folder / f"range_code{code}.data", time, 0.4 * numpy.sin(2 * math.pi * (frequency * time + ramp * after ** 2 / 2)))
    return folder


def window_drift(frequency, ramp, periods=figures.DRIFT_PERIODS):
    """Drift of a linear ramp between two windows of periods: the ramp times their spacing."""
    return ramp * periods / frequency


def test_range_known_answers(tmp_path):
    table = {code: (1e-22 * (2.3 + 0.05 * code)) ** -0.5 for code in figures.RANGE_CODES}
    found = figures.range_(range_folder(tmp_path, table))
    for code, frequency in table.items():
        assert found[f"f_code{code}_ghz"] == pytest.approx(frequency / 1e9, rel=5e-6)
    code = (60e9 ** -2 / 1e-22 - 2.3) / 0.05
    assert found["code_below_60ghz"] == math.floor(code)
    below, above = (1e-22 * (2.3 + 0.05 * math.floor(code))) ** -0.5, (1e-22 * (2.3 + 0.05 * (math.floor(code) + 1))) ** -0.5
    assert found["step_near_60ghz_mhz"] == pytest.approx((below - above) / 1e6, rel=1e-6)


def test_range_drift_per_code_and_the_worst_in_either_order(tmp_path):
    table = {0: 64e9, 16: 59.2e9, 31: 55.7e9}
    ramp = 10e6 / 1e-9
    low = figures.range_(range_folder(tmp_path / "low", table, {0: ramp / 2, 31: ramp}))
    high = figures.range_(range_folder(tmp_path / "high", table, {0: ramp, 31: ramp / 2}))
    assert low["drift_code16_mhz"] == pytest.approx(0, abs=0.01)
    assert low["drift_code31_mhz"] == pytest.approx(window_drift(55.7e9, ramp) / 1e6, rel=0.03)
    assert low["drift_code0_mhz"] == pytest.approx(window_drift(64e9, ramp / 2) / 1e6, rel=0.03)
    assert low["drift_mhz"] == low["drift_code31_mhz"]
    assert high["drift_mhz"] == high["drift_code0_mhz"]


def test_range_drift_is_a_size_for_a_falling_frequency(tmp_path):
    table = {code: 60e9 for code in figures.RANGE_CODES}
    ramp = -10e6 / 1e-9
    found = figures.range_(range_folder(tmp_path, {**table, 16: 59e9}, {16: ramp}))
    assert found["drift_code16_mhz"] == pytest.approx(window_drift(59e9, -ramp) / 1e6, rel=0.03)


def test_range_too_short_for_two_windows_fails(tmp_path):
    table = {0: 64e9, 16: 59.2e9, 31: 55.7e9}
    short = figures.SETTLED_AT_S + (2 * figures.DRIFT_PERIODS - 10) / max(table.values())
    with pytest.raises(WaveformError, match="periods"):
        figures.range_(range_folder(tmp_path, table, stop=short))


def test_bracket_step_refuses_rising_frequency():
    with pytest.raises(WaveformError, match="does not fall"):
        figures.bracket_step([0, 16, 31], [55e9, 60e9, 65e9])


def divider_folder(folder, f_in=60e9, f_out=30e9, open_out=30e9, t_out=0.6e-9):
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(3.2e-9)
    source = 0.7 * numpy.sin(2 * math.pi * f_in * time)
    enable = numpy.clip((time - 0.1e-9) / 50e-12, 0, 1) * 1.2
    envelope = numpy.clip((time - 0.125e-9) / t_out, 0, 1)
    write(folder / "divider_pads.data", time, source, 0.1 * envelope * numpy.sin(2 * math.pi * f_out * time), enable)
    write(folder / "divider_open.data", time, source, 0.3 * envelope * numpy.sin(2 * math.pi * open_out * time), enable)
    return folder


def test_divider_known_answers(tmp_path):
    found = figures.divider(divider_folder(tmp_path))
    assert found["divide_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert found["f_out_ghz"] == pytest.approx(30.0, rel=1e-5)
    assert found["divide_ratio_open"] == pytest.approx(2.0, abs=1e-4)
    assert found["t90_ns"] == pytest.approx(0.54, abs=0.02)


def test_divider_ratio_is_input_over_output(tmp_path):
    found = figures.divider(divider_folder(tmp_path, f_in=60e9, f_out=17.3e9, open_out=20e9))
    assert found["divide_ratio"] == pytest.approx(60 / 17.3, rel=1e-4)
    assert found["divide_ratio_open"] == pytest.approx(3.0, rel=1e-4)


def test_divider_missing_open_run_fails(tmp_path):
    folder = divider_folder(tmp_path)
    (folder / "divider_open.data").unlink()
    with pytest.raises(WaveformError, match="divider_open.data: no waveform file"):
        figures.divider(folder)


VTAIL = 0.94


def rest_window():
    """The part of the rest window before the kick that a run from t = 0 holds."""
    return max(0.0, figures.CM_KICK_S - figures.CM_REST_S), figures.CM_KICK_S


def creep(share):
    """Slope of a tail gate that moves by this share of VTAIL across the rest window (V/s)."""
    start, stop = rest_window()
    return share * VTAIL / (stop - start)


def common_mode_folder(folder, ratio, differential=1e-6, stop=figures.CM_LATE_S[1] + 0.04e-9, vtail_slope=creep(0.002)):
    """The run starts at the operating point, so the tail gate only creeps, and reaches VTAIL at the kick."""
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(stop, step=0.1e-12)
    after = numpy.clip(time - figures.CM_KICK_S, 0, None)
    rate = math.log(ratio) / 0.22e-9
    ring = 0.02 * numpy.exp(rate * after) * numpy.sin(2 * math.pi * 70e9 * after)
    settle = 0.01 * (1 - numpy.exp(-after / 2e-9))
    vtail = VTAIL + vtail_slope * (time - figures.CM_KICK_S)
    write(folder / "common_mode.data", time, 1.0 + settle + ring, differential * numpy.sin(2 * math.pi * 60e9 * time), vtail)
    return folder


def test_common_mode_known_ratios(tmp_path):
    assert figures.common_mode(common_mode_folder(tmp_path / "a", 0.5))["cm_ratio"] == pytest.approx(0.5, rel=0.05)
    assert figures.common_mode(common_mode_folder(tmp_path / "b", 2.0))["cm_ratio"] == pytest.approx(2.0, rel=0.05)


def test_common_mode_refuses_a_large_differential_mode(tmp_path):
    with pytest.raises(WaveformError, match="differential mode"):
        figures.common_mode(common_mode_folder(tmp_path, 0.5, differential=0.1))


def test_common_mode_refuses_a_growing_differential_mode(tmp_path):
    folder = common_mode_folder(tmp_path, 0.5)
    time, (common, _, vtail) = waveform.read(folder / "common_mode.data", 3)
    growing = 1e-4 * numpy.exp((time - figures.CM_KICK_S + 0.1e-9) / 0.1e-9) * numpy.sin(2 * math.pi * 60e9 * time)
    write(folder / "common_mode.data", time, common, growing, vtail)
    with pytest.raises(WaveformError, match="differential mode"):
        figures.common_mode(folder)


def test_common_mode_accepts_a_small_steady_differential_part(tmp_path):
    found = figures.common_mode(common_mode_folder(tmp_path, 0.5, differential=2e-3))
    assert found["cm_ratio"] == pytest.approx(0.5, rel=0.05)


def test_common_mode_prints_the_tail_gate_at_the_kick(tmp_path):
    start, kick = rest_window()
    rising = figures.common_mode(common_mode_folder(tmp_path / "rising", 0.5, vtail_slope=creep(0.004)))
    falling = figures.common_mode(common_mode_folder(tmp_path / "falling", 0.5, vtail_slope=-creep(0.004)))
    assert rising["vtail_kick_v"] == pytest.approx(VTAIL, rel=1e-4)
    assert rising["vtail_rise_mv"] == pytest.approx(creep(0.004) * (kick - start) * 1e3, rel=0.01)
    assert falling["vtail_rise_mv"] == pytest.approx(-rising["vtail_rise_mv"], rel=0.01)


def test_common_mode_refuses_a_kick_before_the_tail_gate_rests(tmp_path):
    # a tail gate that still rises, or falls, by 4 % across the rest window
    for sign, name in ((1, "rising"), (-1, "falling")):
        with pytest.raises(WaveformError, match="operating point was not reached"):
            figures.common_mode(common_mode_folder(tmp_path / name, 0.5, vtail_slope=sign * creep(0.04)))


def test_common_mode_run_that_ends_early_fails(tmp_path):
    with pytest.raises(WaveformError, match="before the late window ends"):
        figures.common_mode(common_mode_folder(tmp_path, 0.5, stop=figures.CM_LATE_S[1] - 0.01e-9))


def test_common_mode_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        figures.common_mode(tmp_path)


def test_range_reads_after_the_loop_settles(tmp_path):
    early = 57e9
    settled = figures.SETTLED_AT_S
    late = {0: 64e9, 16: 60e9, 31: 56e9}
    time = grid(range_stop(late), step=0.1e-12)
    for code in figures.RANGE_CODES:
        phase = numpy.where(time < settled, early * time, early * settled + late[code] * (time - settled))
        write(tmp_path / f"range_code{code}.data", time, 0.4 * numpy.sin(2 * math.pi * phase))
    found = figures.range_(tmp_path)
    for code in figures.RANGE_CODES:
        assert found[f"f_code{code}_ghz"] == pytest.approx(late[code] / 1e9, rel=5e-6)
