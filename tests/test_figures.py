import math

import numpy
import pytest

from signals import grid, write
from warpi import figures, waveform
from warpi.waveform import WaveformError

F_LO = 60e9
TAU = 0.25e-9
T_EN = 0.125e-9


def lo_folder(folder, divider_hz=F_LO / 2, vce=((1.31, 1.42), (1.47, 1.20)), settled_size=0.25):
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(6e-9)
    on = numpy.clip(time - T_EN, 0, None)
    size = 0.25 * (1 - numpy.exp(-on / TAU))
    phase = 2 * math.pi * F_LO * time
    vectors = {
        "c_p": 1.2 + 2 * size * numpy.sin(phase), "c_n": 1.2 - 2 * size * numpy.sin(phase),
        "b_p": 0.9 - 0.8 * size * numpy.sin(phase), "b_n": 0.9 + 0.8 * size * numpy.sin(phase),
        "e": 0.12 + 0 * time,
        "lo_p": 0.35 + size * numpy.sin(phase), "lo_n": 0.35 - size * numpy.sin(phase),
        "div_p": 1.1 + 0.2 * numpy.sin(2 * math.pi * divider_hz * time), "div_n": 1.1 - 0.2 * numpy.sin(2 * math.pi * divider_hz * time),
        "en": numpy.where(time < T_EN - 25e-12, 0.0, numpy.where(time > T_EN + 25e-12, 1.2, (time - T_EN + 25e-12) / 50e-12 * 1.2)),
        "en_buf": 0.64 * numpy.clip((time - T_EN) / 0.2e-9, 0, 1),
        "vsup": 1.2 + 0 * time, "isup": -0.02 + 0 * time,
    }
    write(folder / "lo_wave.data", time, *(vectors[name] for name in figures.LO_VECTORS))
    settled = {
        "c_p": 1.2 + 2 * settled_size * numpy.sin(phase), "c_n": 1.2 - 1.9 * settled_size * numpy.sin(phase),
        "e": 0.12 + 0 * time, "lo_p": 0.35 + settled_size * numpy.sin(phase), "lo_n": 0.35 - settled_size * numpy.sin(phase),
        "vtail": 0.6 + 0 * time, "en_buf": 0.64 + 0 * time,
        "i_lc_p": 1.5e-3 + 0 * time, "i_lc_n": 1.5e-3 + 0 * time, "i_lb_p": -0.01e-3 + 0 * time, "i_lb_n": -0.01e-3 + 0 * time,
    }
    write(folder / "lo_settled.data", time, *(settled[name] for name in figures.SETTLED_VECTORS))
    write(folder / "lo_pulldown.data", time, 3e-3 + 0 * time, 2.5e-3 + 0 * time)
    write(folder / "lo_vce.data", time, *(numpy.interp(time, [0, 3e-9, 6e-9], [0.5, peak, 0.5]) for peak, _ in vce),
          *(numpy.interp(time, [0, 4e-9, 6e-9], [0.5, peak, 0.5]) for _, peak in vce))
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


def test_lo_swing_and_t90_take_the_settled_run(tmp_path):
    found = figures.lo(lo_folder(tmp_path, settled_size=0.26))
    assert found["swing_mv"] == pytest.approx(520, rel=1e-3)
    assert found["t90_ns"] == pytest.approx(-TAU * math.log(1 - 0.9 * 0.26 / 0.25) * 1e9, abs=0.02)
    with pytest.raises(WaveformError, match="never reaches"):
        figures.lo(lo_folder(tmp_path / "high", settled_size=0.6))


def test_lo_vce_takes_the_highest_column_in_either_order(tmp_path):
    first = figures.lo(lo_folder(tmp_path / "a", vce=((1.47, 1.20), (1.31, 1.42))))["vce_peak_v"]
    second = figures.lo(lo_folder(tmp_path / "b", vce=((1.31, 1.42), (1.20, 1.47))))["vce_peak_v"]
    assert first == pytest.approx(1.47, abs=1e-3)
    assert second == pytest.approx(1.47, abs=1e-3)


def test_lo_divide_ratio_of_a_wrong_divider(tmp_path):
    found = figures.lo(lo_folder(tmp_path, divider_hz=F_LO / 3))
    assert found["divide_ratio"] == pytest.approx(3.0, abs=1e-3)


def test_lo_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        figures.lo(tmp_path)


def test_lo_main_reports_failure(tmp_path, capsys):
    assert figures.main(["figures", "lo", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def range_folder(folder, table):
    time = grid(6e-9, step=0.1e-12)
    for code, frequency in table.items():
        write(folder / f"range_code{code}.data", time, 0.4 * numpy.sin(2 * math.pi * frequency * time))
    return folder


def test_range_known_answers(tmp_path):
    table = {code: (1e-22 * (2.3 + 0.05 * code)) ** -0.5 for code in figures.RANGE_CODES}
    found = figures.range_(range_folder(tmp_path, table))
    for code, frequency in table.items():
        assert found[f"f_code{code}_ghz"] == pytest.approx(frequency / 1e9, rel=5e-6)
    code = (60e9 ** -2 / 1e-22 - 2.3) / 0.05
    assert found["code_below_60ghz"] == math.floor(code)
    below, above = (1e-22 * (2.3 + 0.05 * math.floor(code))) ** -0.5, (1e-22 * (2.3 + 0.05 * (math.floor(code) + 1))) ** -0.5
    assert found["step_near_60ghz_mhz"] == pytest.approx((below - above) / 1e6, rel=1e-6)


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


def common_mode_folder(folder, ratio, differential=1e-6):
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(0.6e-9, step=0.1e-12)
    after = numpy.clip(time - 0.1e-9, 0, None)
    rate = math.log(ratio) / 0.22e-9
    ring = 0.02 * numpy.exp(rate * after) * numpy.sin(2 * math.pi * 70e9 * after)
    settle = 0.01 * (1 - numpy.exp(-after / 2e-9))
    write(folder / "common_mode.data", time, 1.0 + settle + ring, differential * numpy.sin(2 * math.pi * 60e9 * time))
    return folder


def test_common_mode_known_ratios(tmp_path):
    assert figures.common_mode(common_mode_folder(tmp_path / "a", 0.5))["cm_ratio"] == pytest.approx(0.5, rel=0.05)
    assert figures.common_mode(common_mode_folder(tmp_path / "b", 2.0))["cm_ratio"] == pytest.approx(2.0, rel=0.05)


def test_common_mode_refuses_a_large_differential_mode(tmp_path):
    with pytest.raises(WaveformError, match="differential mode"):
        figures.common_mode(common_mode_folder(tmp_path, 0.5, differential=0.1))


def test_common_mode_refuses_a_growing_differential_mode(tmp_path):
    folder = common_mode_folder(tmp_path, 0.5)
    time, (common, _) = waveform.read(folder / "common_mode.data", 2)
    growing = 1e-4 * numpy.exp(time / 0.1e-9) * numpy.sin(2 * math.pi * 60e9 * time)
    write(folder / "common_mode.data", time, common, growing)
    with pytest.raises(WaveformError, match="differential mode"):
        figures.common_mode(folder)


def test_common_mode_accepts_a_small_steady_differential_part(tmp_path):
    found = figures.common_mode(common_mode_folder(tmp_path, 0.5, differential=2e-3))
    assert found["cm_ratio"] == pytest.approx(0.5, rel=0.05)


def test_common_mode_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        figures.common_mode(tmp_path)


def test_range_reads_after_the_loop_settles(tmp_path):
    time = grid(6e-9, step=0.1e-12)
    early, late = 57e9, 60e9
    phase = numpy.where(time < figures.LOOP_SETTLED_S, early * time,
                        early * figures.LOOP_SETTLED_S + late * (time - figures.LOOP_SETTLED_S))
    for code in figures.RANGE_CODES:
        write(tmp_path / f"range_code{code}.data", time, 0.4 * numpy.sin(2 * math.pi * phase))
    found = figures.range_(tmp_path)
    assert found["f_code16_ghz"] == pytest.approx(late / 1e9, rel=5e-6)
