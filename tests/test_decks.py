import re
from pathlib import Path

import pytest

from warpi import figures, phase_noise, trim

BENCHES = Path(__file__).parent.parent / "benches"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
EDGE = re.compile(r"(?m)^Ven\S* en_\w+ 0 PWL\(0 0 (\S+) 0 (\S+) ")
EDGE_RISE_S = 50e-12


def seconds(word):
    number, suffix = re.fullmatch(r"([-+.\de]+)([fpnum]?)", word.lower()).groups()
    return float(number) * SCALE[suffix]


def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


def tran_stop(text):
    return max(seconds(stop) for stop in re.findall(r"(?m)^\s*tran \S+ (\S+)", text))


def test_lo_enable_run_starts_from_the_edge():
    start, top = EDGE.search(deck("lo")).groups()
    assert seconds(start) == pytest.approx(figures.EDGE_S)
    assert seconds(top) == pytest.approx(figures.EDGE_S + EDGE_RISE_S)


@pytest.mark.parametrize("text", [deck("range"), deck("loop"), trim.DECK, phase_noise.NETLIST],
                         ids=["range", "loop", "trim", "phase_noise"])
def test_measuring_benches_start_at_the_enabled_operating_point(text):
    assert not EDGE.search(text)
    assert re.search(r"(?m)^Ven\S* en_\w+ 0 (?:DC )?\{\{?vdd\}\}?\s*$", text)
    assert not re.search(r"(?im)^\s*tran .*\buic\b", text)


KICKED = {"range": deck("range"), "loop": deck("loop"), "trim": trim.DECK, "phase_noise": phase_noise.NETLIST}


def kick_at(text):
    return seconds(re.search(r"(?m)^Ikick xdut.c_p xdut.c_n PWL\(0 0 (\S+) ", text).group(1))


@pytest.mark.parametrize("name", KICKED)
def test_the_kick_comes_before_the_reading(name):
    assert 0 < kick_at(KICKED[name]) < figures.SETTLED_AT_S


def test_every_kicked_bench_kicks_at_the_same_time():
    kicks = {name: kick_at(text) for name, text in KICKED.items()}
    assert len(set(kicks.values())) == 1, kicks


def test_lo_takes_no_kick():
    assert not re.search(r"(?im)^i\w* xdut\.c_p xdut\.c_n pwl", deck("lo"))


def test_common_mode_kicks_when_its_windows_expect():
    text = deck("common_mode")
    kicks = re.findall(r"(?m)^Ikick_[pn] \S+ 0 PWL\(0 0 (\S+) 0 ", text)
    assert len(kicks) == 2 and all(seconds(kick) == pytest.approx(figures.CM_KICK_S) for kick in kicks)
    assert tran_stop(text) >= figures.CM_LATE_S[1]
    start = re.search(r"(?m)^meas tran vtail_v avg .* from=(\S+)", text).group(1)
    assert seconds(start) == pytest.approx(figures.CM_KICK_S)


def test_loop_steps_iref_when_its_figures_expect():
    text = deck("loop")
    step = re.search(r"(?m)^Iref_step ref_gate 0 PWL\(0 0 (\S+) 0 ", text).group(1)
    assert seconds(step) == pytest.approx(figures.LOOP_STEP_S)
    assert tran_stop(text) - figures.LOOP_STEP_S >= 2 * figures.LOOP_WINDOW_S


def test_range_holds_two_drift_windows_at_52_ghz():
    periods = (tran_stop(deck("range")) - figures.SETTLED_AT_S) * 52e9
    assert periods >= 2 * figures.DRIFT_PERIODS + 2


def test_lo_ratio_window_follows_the_settling():
    assert tran_stop(deck("lo")) - figures.RATIO_S >= figures.SETTLED_AT_S


MEASURED = [path.stem for path in sorted(BENCHES.glob("*.sp"))]


@pytest.mark.parametrize("name", MEASURED)
def test_every_deck_prints_its_analysis_time(name):
    text = deck(name)
    control = text[text.index(".control"):text.index(".endc")]
    assert "rusage time > rusage.txt" in control
    assert re.search(r'(?m)^echo "analysis_s = ', control)
