"""Phase noise at 1 MHz offset, as an estimate from the impulse sensitivity function.

The ISF is measured by charge injection at 16 phases of one period: each run adds a short
differential current pulse across the collectors and the lasting shift of the zero crossings
gives the phase step. The noise current density across the tank comes from .noise at the
enabled operating point. Both are combined as in Hajimiri's linear time-variant model, with
stationary noise, so the figure is an estimate and is printed as one."""

import math
import os
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import waveform
from .figures import DRIFT_PERIODS, SETTLED_AT_S, drift_mhz
from .ngspice import SimulationError, analysis_seconds, children_cpu_seconds, fixture_deck, run, setting

PHASES = 16
CODE = 16
CHARGE_C = 2e-15
PULSE_S = 0.4e-12
# injections start once the amplitude loop has settled, because the ISF scales with the amplitude
SETTLE_S = SETTLED_AT_S
AFTER_S = 0.3e-9
RETRY_SHIFT_S = 0.05e-12
OFFSET_HZ = 1e6

# 0.2 ps reads within 0.05 dB of 0.1 ps at all three corners (design notes, The phase-noise
# step); WARPI_PN_STEP=0.1p runs that comparison again
STEP = os.environ.get("WARPI_PN_STEP", "0.2p")

# The reference runs on for the drift's two windows, with a 15 % margin below 60 GHz.
REFERENCE_STOP_S = SETTLE_S + (2 * DRIFT_PERIODS + 2) / 60e9 * 1.15

# Phase runs at once, each one single-threaded ngspice. make check gives signoff three cores
# fewer than the machine has, one more for each corner of this bench, so the runs in flight stay
# at the cores. WARPI_PN_WORKERS overrides it while testing.
WORKERS = int(os.environ.get("WARPI_PN_WORKERS", "2"))

Run = namedtuple("Run", "time diff analysis_s")


def phase_step(reference, perturbed, after, period):
    """Lasting phase step in radians, positive when the perturbed waveform leads.

    Each argument pair is (time, value). Rising crossings after the given time are paired
    with the reference's nearest ones and their mean time difference is taken."""
    ref = waveform.crossings(*reference)
    pert = waveform.crossings(*waveform.window(*perturbed, after))
    pert = pert[pert < ref[-1] - period / 2] if len(ref) else pert
    if len(ref) < 3 or len(pert) < 3:
        raise waveform.WaveformError(f"too few crossings after {after:g} s to compare phases")
    shifts = numpy.array([ref[numpy.argmin(numpy.abs(ref - p))] - p for p in pert])
    if numpy.any(numpy.abs(shifts) > period / 2):
        raise waveform.WaveformError("a crossing has no partner within half a period")
    return 2 * math.pi * shifts.mean() / period


def sensitivity(steps, charge):
    """ISF over maximum charge, Gamma/q_max = delta phi / delta q, in rad/C for each phase."""
    if charge <= 0:
        raise ValueError("the injected charge must be positive")
    return numpy.asarray(steps, float) / charge


def estimate(gamma_over_q, noise_density, offset=OFFSET_HZ):
    """Single-sideband phase noise in dBc/Hz from Gamma/q_max (rad/C) and the noise current density (A/sqrt(Hz))."""
    gamma_over_q = numpy.asarray(gamma_over_q, float)
    if not len(gamma_over_q) or noise_density <= 0:
        raise ValueError("need the ISF at some phases and a positive noise density")
    rms_squared = numpy.mean(gamma_over_q ** 2)
    return 10 * math.log10(rms_squared * noise_density ** 2 / (2 * (2 * math.pi * offset) ** 2))


# Every run has the same netlist, enabled from the start, so that the runs differ only by the pulse.
NETLIST = """
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Ikick xdut.c_p xdut.c_n PWL(0 0 1p 100u 2p 0)
Itest xdut.c_p xdut.c_n DC 0 AC 1
{pulse}
"""

NOISE = """
ac lin 1 {frequency:.6g} {frequency:.6g}
let tank_ohm = mag(v(xdut.c_p) - v(xdut.c_n))
print tank_ohm
noise v(xdut.c_p, xdut.c_n) itest lin 2 {low:.6g} {high:.6g}
setplot noise1
let density = onoise_spectrum[0] / ac1.tank_ohm
print density
"""

# KLU gives the same crossings as the default solver within 10 fs on this macro, for about 40 %
# less CPU
KLU = ".option klu"

TRANSIENT = """
save v(xdut.c_p) v(xdut.c_n)
tran {step} {stop:.6g} 0 {step}
let diff = v(xdut.c_p) - v(xdut.c_n)
wrdata {name}.data diff
rusage time
"""


def noise_density(frequency=60e9):
    """Noise current density across the tank at the enabled operating point, and the run's analysis time.

    It has a run of its own on the default solver, because KLU, which the transient runs use,
    breaks .noise."""
    noise = NOISE.format(frequency=frequency, low=frequency * 0.998, high=frequency * 1.002)
    body = "\n".join([NETLIST.format(pulse=""), ".control", noise, "rusage time", ".endc"])
    folder = run("pn_noise", fixture_deck("phase noise: noise density", CODE, body))
    log = (folder / "pn_noise.log").read_text()
    found = re.findall(r"(?m)^density\s*=\s*(\S+)", log)
    if not found:
        raise waveform.WaveformError("pn_noise.log has no noise density")
    return float(found[-1]), analysis_seconds(log)


def simulate(name, stop, pulse_at=None):
    """The reference run (no pulse) or one injection run."""
    pulse = ""
    if pulse_at is not None:
        height = CHARGE_C / PULSE_S
        pulse = f"Ipulse xdut.c_n xdut.c_p PWL(0 0 {pulse_at:.6g} 0 {pulse_at + PULSE_S / 2:.6g} {2 * height:.6g} {pulse_at + PULSE_S:.6g} 0)"
    body = "\n".join([KLU, NETLIST.format(pulse=pulse), ".control",
                      TRANSIENT.format(step=STEP, stop=stop, name=name), ".endc"])
    folder = run(name, fixture_deck(f"phase noise run {name}", CODE, body))
    log = (folder / f"{name}.log").read_text()
    time, (diff,) = waveform.read(folder / f"{name}.data", 1)
    return Run(time, diff, analysis_seconds(log))


def write_isf(path, steps, gamma):
    """The ISF over one period, for the datasheet's plot."""
    lines = ["phase_index,phase_rad,step_rad,isf_rad_per_c"]
    for phase, (step, value) in enumerate(zip(steps, gamma)):
        lines.append(f"{phase},{2 * math.pi * phase / len(steps):.6g},{step:.6g},{value:.6g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        density, noise_s = noise_density()
        reference = simulate("pn_reference", REFERENCE_STOP_S)
        time, diff = reference.time, reference.diff
        frequency = waveform.frequency(time, diff, SETTLE_S, periods=100)
        drift = drift_mhz(time, diff, SETTLE_S)
        period = 1 / frequency
        zero = waveform.first_crossing(time, diff, 0.0, SETTLE_S)
        starts = [zero + phase * period / PHASES - PULSE_S / 2 for phase in range(PHASES)]

        def perturbed(phase):
            at = starts[phase]
            name = f"pn_phase{phase:02d}"
            try:
                return at, simulate(name, at + AFTER_S + 0.1e-9, at)
            except SimulationError as error:
                # A pulse edge that lands on a detector HBT's turn-on can stop ngspice with
                # "Timestep too small"; the same phase 0.05 ps later runs, and the step is
                # taken at the time actually used.
                if "Timestep too small" not in str(error):
                    raise
                at += RETRY_SHIFT_S
                return at, simulate(name + "_retry", at + AFTER_S + 0.1e-9, at)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(perturbed, range(PHASES)))
        steps = [phase_step((time, diff), (run.time, run.diff), at + AFTER_S / 2, period) for at, run in runs]
    except (SimulationError, waveform.WaveformError) as error:
        print(f"error: phase_noise: {error}", file=sys.stderr)
        return 1
    gamma = sensitivity(steps, CHARGE_C)
    write_isf(Path(setting("SIGNOFF_DIR")) / "pn_isf.csv", steps, gamma)
    print(f"f0_ghz = {frequency / 1e9:.6g}")
    print(f"drift_mhz = {drift:.6g}")
    print(f"noise_density_pa = {density * 1e12:.6g}")
    print(f"isf_rms_rad_per_fc = {math.sqrt(numpy.mean(gamma ** 2)) * 1e-15:.6g}")
    print(f"pn_1mhz_dbc = {estimate(gamma, density):.6g}")
    print(f"analysis_s = {noise_s + reference.analysis_s + sum(run.analysis_s for _, run in runs):.6g}")
    print(f"cpu_s = {children_cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
