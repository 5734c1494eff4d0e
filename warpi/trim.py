"""Production trim on the transistors: the tester's procedure, step by step.

The tester measures the divided output at code 16, steps to the code that the typical model's
code table, scaled by that reading, puts nearest 60.00 GHz, measures again, and moves at most
one code to the neighbour that the model's relative step predicts to be nearer."""

import sys
from dataclasses import dataclass
from pathlib import Path

from . import waveform
from .figures import DRIFT_PERIODS, SETTLED_AT_S, drift_mhz, report
from .model import ModelError, sweep
from .ngspice import SimulationError, analysis_seconds, children_cpu_seconds, fixture_deck, run, setting

TARGET_HZ = 60e9
START_CODE = 16
CODES = range(32)

# The tester knows only the typical part: the real-number model's frequency at each code, from
# the parameter file that `make model CORNER=tt_27C_1v20` generates from the block simulations.
ROOT = Path(__file__).resolve().parent.parent
TYPICAL_PARAMS = ROOT / "rtl" / "warpi_model_tt_27C_1v20.params"


def model_table(params=TYPICAL_PARAMS, folder=None):
    """The model's code table for a parameter file, as a function of the code."""
    frequencies = sweep(params, folder)
    return lambda code: frequencies[code]


def first_step(measured, code=START_CODE, target=TARGET_HZ, *, table):
    """The code whose typical frequency, scaled by the reading at the start code, is nearest the target.

    The bank's steps grow towards the top of the range, so the model's table predicts the far
    codes of a slow or fast part better than one slope at the start code would."""
    if table(CODES[-1]) >= table(CODES[0]):
        raise ValueError("the typical table must fall with code: capacitance is added")
    scale = measured / table(code)
    return min(CODES, key=lambda candidate: abs(scale * table(candidate) - target))


def nearer_neighbour(measured, code, target=TARGET_HZ, *, table):
    """Stay, or move one code to the neighbour predicted nearer the target.

    The neighbour's frequency is predicted from the measured one and the model's relative step
    between the two codes, so a part whose whole range is shifted keeps its true step."""
    neighbour = code + 1 if measured > target else code - 1
    if neighbour not in CODES:
        return code
    predicted = measured * table(neighbour) / table(code)
    return neighbour if abs(predicted - target) < abs(measured - target) else code


DECK = """
* KLU: the same crossings as the default solver within 10 fs on this macro, about 40 % less CPU
.option klu

* enabled from the start, small kick
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Ikick xdut.c_p xdut.c_n PWL(0 0 1p 100u 2p 0)

* the divider's latches start from noise, sampled off the stop time's picosecond grid
Vnoise_divider divider_unit 0 TRRANDOM(1 0.5p 0.13p 1 0)
Bnoise_divider xdut.xdivider.m_p xdut.xdivider.m_n I=10u*v(divider_unit)

.control
save v(div_p) v(div_n)
tran {step} {stop} 0 {step}
let divided = v(div_p) - v(div_n)
wrdata {name}.data divided
rusage time
.endc
"""

STEP = "0.1p"
READ_PERIODS = 60


@dataclass
class Reading:
    """One reading of the tester: the LO frequency and its drift between the last two windows."""
    frequency: float
    drift_mhz: float
    analysis_s: float


def measure(code, start=SETTLED_AT_S, periods=READ_PERIODS):
    """The tester's reading at one code: twice the divided output's frequency over its first
    periods once the amplitude loop has settled, and the drift of the same output."""
    name = f"trim_code{code}"

    # The run covers the reading and the two drift windows of DRIFT_PERIODS LO periods
    # (DRIFT_PERIODS divided periods), whichever is longer; the 15 % margin holds down to about 51 GHz.
    stop = start + (max(periods, DRIFT_PERIODS) + 2) / (TARGET_HZ / 2) * 1.15
    deck = DECK.format(step=STEP, stop=f"{stop:.4g}", name=name)
    folder = run(name, fixture_deck(f"trim measurement at code {code}", code, deck))

    time, (divided,) = waveform.read(folder / f"{name}.data", 1)
    frequency = 2 * waveform.frequency(time, divided, start, periods=periods, first=True)
    drift = 2 * drift_mhz(time, divided, start, DRIFT_PERIODS // 2)
    return Reading(frequency, drift, analysis_seconds((folder / f"{name}.log").read_text()))


def procedure(measure=measure, *, table):
    readings = {START_CODE: measure(START_CODE)}
    code = first_step(readings[START_CODE].frequency, table=table)
    first = code
    if code not in readings:
        readings[code] = measure(code)
    final = nearer_neighbour(readings[code].frequency, code, table=table)
    if final not in readings:
        readings[final] = measure(final)
    figures = {"error_mhz": (readings[final].frequency - TARGET_HZ) / 1e6, "code": final, "first_step_code": first,
               "f_start_ghz": readings[START_CODE].frequency / 1e9, "f_final_ghz": readings[final].frequency / 1e9}
    for reading_code, reading in readings.items():
        figures[f"drift_code{reading_code}_mhz"] = reading.drift_mhz
    figures["drift_mhz"] = max(reading.drift_mhz for reading in readings.values())
    figures["analysis_s"] = sum(reading.analysis_s for reading in readings.values())
    return figures


def main():
    try:
        figures = procedure(table=model_table(folder=setting("SIGNOFF_DIR")))
    except (SimulationError, waveform.WaveformError, ModelError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = children_cpu_seconds()
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
