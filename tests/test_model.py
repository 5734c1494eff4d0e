import math

import numpy
import pytest

from warpi import model
from warpi.model import ModelError, ParameterError

# a round network: windings before the (1 + k) factor, and the pi network's capacitances
L1, L2, K = 30e-12, 6e-12, 0.85
C1, C2, CIN = 20e-15, 60e-15, 25e-15
GM = 0.1


def primed():
    return (1 + K) * L1, (1 + K) * L2


def pi_admittance(frequency, l1, l2, c1, c2, cin, gm=GM):
    """Input admittance at the collector of the single-ended pi network, by nodal analysis."""
    s = 2j * math.pi * numpy.asarray(frequency, float)
    collector = 1 / (s * l1) + s * c2 + s * c1
    base = 1 / (s * l2) + s * cin + s * c1
    # the transistor's gm * v_base flows out of the collector node
    return collector - (-s * c1) * (gm - s * c1) / base


# equation 5

def test_equation_5_is_the_lower_root_of_the_real_part():
    l1, l2 = primed()
    a = C1 * l1 + C1 * l2 + C2 * l1 + CIN * l2
    roots = numpy.roots([l1 * l2 * (C1 * C2 + C1 * CIN + C2 * CIN), -a, 1])
    lower = math.sqrt(min(roots.real)) / (2 * math.pi)
    assert model.f_eq5(l1, l2, C1, C2, CIN) == pytest.approx(lower, rel=1e-12)


def test_equation_5_is_where_the_network_susceptance_is_zero():
    l1, l2 = primed()
    f0 = model.f_eq5(l1, l2, C1, C2, CIN)
    for gm in (0.0, GM, 0.3):
        assert pi_admittance(f0, l1, l2, C1, C2, CIN, gm).imag == pytest.approx(0, abs=1e-12)


def test_c2_solve_gives_back_the_network():
    l1, l2 = primed()
    f0 = model.f_eq5(l1, l2, C1, C2, CIN)
    assert model.solve_c2(l1, l2, C1, CIN, f0) == pytest.approx(C2, rel=1e-9)


def test_c2_solve_refuses_a_frequency_out_of_reach():
    l1, l2 = primed()
    with pytest.raises(ModelError):
        model.solve_c2(l1, l2, C1, CIN, 400e9)


# loop resonance from an AC sweep

def test_crossing_of_a_known_lc():
    inductance, capacitance = 30e-12, 230e-15
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    frequency = numpy.linspace(45e9, 75e9, model.AC_POINTS)
    w = 2 * math.pi * frequency
    assert model.resonance(frequency, w * capacitance - 1 / (w * inductance)) == pytest.approx(f0, rel=1e-7)


def test_crossing_of_the_pi_network_on_a_coarse_grid():
    l1, l2 = primed()
    c2 = 90e-15
    f0 = model.f_eq5(l1, l2, C1, c2, CIN)
    assert 55e9 < f0 < 65e9
    frequency = numpy.linspace(45e9, 75e9, 121)
    susceptance = pi_admittance(frequency, l1, l2, C1, c2, CIN).imag
    assert model.resonance(frequency, susceptance) == pytest.approx(f0, rel=1e-6)


def test_falling_crossing_is_not_a_resonance():
    frequency = numpy.linspace(45e9, 75e9, 301)
    with pytest.raises(model.waveform.WaveformError):
        model.resonance(frequency, 60e9 - frequency)


# transistor runs

def test_transient_read_window():
    time = numpy.arange(0, 6e-9, 0.2e-12)
    diff = numpy.sin(2 * math.pi * 59e9 * time + 0.3)
    vtail = 0.55 + 0.01 * numpy.sin(2 * math.pi * 59e9 * time)
    frequency, level, drift = model.read_transient(time, diff, vtail)
    assert frequency == pytest.approx(59e9, rel=1e-5)
    assert level == pytest.approx(0.55, abs=1e-4)
    assert drift < 1


def test_temperature_check():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    model.check_temperature(log, 85, "run")
    with pytest.raises(ModelError):
        model.check_temperature(log, 0, "run")
    with pytest.raises(ModelError):
        model.check_temperature("no analysis\n", 27, "run")


def test_core_devices_of_a_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt warpi_core c_p c_n b_p b_n vtail vss\n"
                       "XQ1 c_p b_p e vss npn13G2 Nx=4\n"
                       "XQ2 c_n b_n e vss npn13G2 Nx=4\n"
                       "XC1p c_p b_p cap_cmim w=3.1e-6 l=3.1e-6 m=1\n"
                       "XC1n c_n b_n cap_cmim w=3.1e-6 l=3.1e-6 m=1\n"
                       "Cw5 b_p c_p 1f\n"
                       ".ends\n")
    core = model.core_devices(netlist)
    assert core.hbts == ["q.xdut.xcore.xq1.qnpn13g2"]
    assert core.pi_capacitors == ["c.xdut.xcore.xc1p.c1"]
    assert core.wires == ["c.xdut.xcore.cw5"]


# parameter file

def parameters():
    rows = [model.Row(C1, C2 * (1 + 0.02 * code), CIN) for code in model.CODES]
    return model.Parameters("ss_0C_1v14", 0.0, L1, L2, K, 1.0123, rows)


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model.params"
    written = parameters()
    model.write_parameters(path, written, "a known network")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and lines[1].startswith("# ")
    assert lines[2] == "warpi_model 1" and lines[-1] == "end"
    found = model.read_parameters(path)
    assert found.corner == written.corner and found.temp_c == 0
    assert (found.l1, found.l2, found.k, found.large_signal) == pytest.approx((L1, L2, K, 1.0123), rel=1e-9)
    for code in model.CODES:
        assert found.frequency(code) == pytest.approx(written.frequency(code), rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:11] + lines[12:], "code 2"),
    (lambda lines: lines[:12] + [lines[11]] + lines[12:], "code 2"),
    (lambda lines: ["warpi_model 2"] + lines[3:], "header"),
    (lambda lines: lines[:-1], "end"),
    (lambda lines: [line.replace("k 0.85", "k x") for line in lines], "not a number"),
    (lambda lines: [line.replace("c2_f 6.0", "c2_f -6.0") for line in lines], "positive"),
    (lambda lines: lines[:5] + ["# late"] + lines[5:], "comment"),
])
def test_bad_parameter_files_are_refused(tmp_path, change, message):
    path = tmp_path / "model.params"
    model.write_parameters(path, parameters(), "a known network")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(ParameterError, match=message) as refused:
        model.read_parameters(path)
    assert str(path) in str(refused.value)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        model.read_parameters(tmp_path / "none.params")


# model sweep output

def sweep_text(codes=model.CODES):
    return "".join(f"code {code} f_hz {60e9 - 1e8 * code:.9e}\n" for code in codes) + "done\n"


def test_sweep_output_reads():
    assert model.parse_sweep(sweep_text())[31] == pytest.approx(60e9 - 31e8)


@pytest.mark.parametrize("text", [
    sweep_text(range(31)),
    sweep_text().replace("done\n", ""),
    sweep_text().replace("code 7 f_hz", "code 7 f_hz x"),
    sweep_text().replace("code 3 ", "code 4 "),
    "error: model.params line 9: code 0 c1_f value 'x' is not a number\n",
    sweep_text().replace("code 5 f_hz 5.95", "code 5 f_hz -5.95"),
    sweep_text() + "code 0 f_hz 1e9\n",
])
def test_garbled_sweep_output_is_refused(text):
    with pytest.raises(ModelError):
        model.parse_sweep(text)


# transformer windings

def test_windings_of_the_transformer_model():
    l1, l2, k = model.windings()
    assert l2 == pytest.approx(l1 / 5) and 0 < k < 1 and 10e-12 < l1 < 100e-12


def test_transformer_without_l1_is_refused(tmp_path):
    path = tmp_path / "transformer.spice"
    path.write_text(".subckt warpi_transformer c_p c_n b_p b_n vdd vbb\n.param l2=6.37p k=0.85\n.ends\n")
    with pytest.raises(ModelError, match="l1"):
        model.windings(path)


def test_transformer_with_an_unreadable_l1_is_refused(tmp_path):
    path = tmp_path / "transformer.spice"
    path.write_text(".param l1={lx*2} l2={l1/5} k=0.85\n")
    with pytest.raises(ModelError, match="line 1"):
        model.windings(path)


def test_spice_numbers():
    assert model.spice_number("31.85p") == pytest.approx(31.85e-12)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("60e9") == pytest.approx(60e9)
    assert model.evaluate("{l1/5}", {"l1": 30e-12}) == pytest.approx(6e-12)
