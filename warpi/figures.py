"""Figures of the lo, range, divider, common-mode and loop benches, from the waveforms that their decks write.

Run as `python3 -m warpi.figures BENCH [FOLDER]`; the folder defaults to $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy

from . import waveform
from .waveform import WaveformError

# columns of lo_wave.data, in the order the lo deck writes them
LO_VECTORS = ("c_p", "c_n", "b_p", "b_n", "e", "lo_p", "lo_n", "div_p", "div_n", "en", "en_buf", "vsup", "isup", "vtail")
# columns of lo_settled.data, the run with en high from the start
SETTLED_VECTORS = ("c_p", "c_n", "e", "lo_p", "lo_n", "vtail", "en_buf", "i_lc_p", "i_lc_n", "i_lb_p", "i_lb_n")
# collector-emitter voltages of every HBT of the macro, in lo_vce_settled.data and lo_vce_enable.data
VCE_COLUMNS = 19
EN_BUF_LATE_S = 3e-9
RANGE_CODES = (0, 16, 31)
TARGET_HZ = 60e9
FINAL_S = 1e-9

# The lo bench's enable run raises en with a 50 ps edge at EDGE_S. SETTLED_S is the amplitude
# loop's settling time from the start of a run. The loop's start still overshoots and rings for
# about 4 ns, and longer after an enable edge than from the operating point (loop bench at
# tt_27C_1v20, code 0, still drifting 22 mV a nanosecond at 7 ns after an edge; design notes,
# Benches), so range, trim, phase noise, loop and common mode start with en high and read from
# SETTLED_AT_S after t = 0.
EDGE_S = 0.1e-9
SETTLED_S = 4e-9
SETTLED_AT_S = SETTLED_S

# drift between the last two windows of this many periods, and the band of settle_ns
DRIFT_PERIODS = 50
SETTLE_BAND = 0.02

# the divide ratio over the enable run's last 1.85 ns, which start after the loop has settled
RATIO_S = 1.85e-9
DIVIDER_PERIODS = 30
DIVIDER_FROM_S = 1.4e-9

# The common-mode bench starts at the enabled operating point with en high, where the loop
# holds the tail at its largest, and kicks at once.
CM_KICK_S = 0.1e-9
CM_EARLY_S = (CM_KICK_S + 0.02e-9, CM_KICK_S + 0.24e-9)
CM_LATE_S = (CM_KICK_S + 0.24e-9, CM_KICK_S + 0.46e-9)
CM_DIFFERENTIAL_SHARE = 0.5
# the tail gate counts as at rest when it moves by less than 1 % in the 0.2 ns before the kick
CM_REST_S = 0.2e-9
CM_REST_SHARE = 0.01

LOOP_STEP_S = 7e-9
LOOP_WINDOW_S = 1e-9
LOOP_LEAST_STEP = 0.02
LOOP_DRIFT_SHARE = 0.5


def drift_mhz(time, value, start, periods=DRIFT_PERIODS):
    """Size of the frequency change between the last two windows after start, in MHz."""
    early, late = waveform.last_windows(time, value, start, periods)
    return abs(late - early) / 1e6


def settle(time, differential, start, final):
    """Time after start from which the collector envelope stays within SETTLE_BAND of final."""
    times, envelope = waveform.envelope(time, differential, start)
    return waveform.settling_time(times, envelope, final, SETTLE_BAND) - start


def lo(folder):
    time, columns = waveform.read(Path(folder) / "lo_wave.data", len(LO_VECTORS))
    v = dict(zip(LO_VECTORS, columns))
    settled_time, settled_columns = waveform.read(Path(folder) / "lo_settled.data", len(SETTLED_VECTORS))
    s = dict(zip(SETTLED_VECTORS, settled_columns))
    end = time[-1]
    final = end - FINAL_S
    settled_final = settled_time[-1] - FINAL_S
    lo_diff = v["lo_p"] - v["lo_n"]
    div_diff = v["div_p"] - v["div_n"]
    collector_diff = v["c_p"] - v["c_n"]
    settled_collector_diff = s["c_p"] - s["c_n"]

    if end - RATIO_S < SETTLED_AT_S:
        raise WaveformError(f"the enable run ends at {end:.3g} s, so its last {RATIO_S:.3g} s start before the loop has settled")
    f_lo = waveform.frequency(time, lo_diff, end - RATIO_S, periods=80)
    f_div = waveform.frequency(time, div_diff, end - RATIO_S, periods=DIVIDER_PERIODS)

    # The final amplitude comes from the run with en high from the start, so that a bias that
    # is still settling at the end of the enable run cannot pass as final.
    swing = waveform.amplitude(settled_time, s["lo_p"] - s["lo_n"], settled_final)
    collector_swing = waveform.amplitude(settled_time, settled_collector_diff, settled_final)
    collector_final = waveform.envelope(settled_time, settled_collector_diff, settled_final)[1].mean()

    # enable at the pin's half level, then the LO envelope to 90 % of the settled swing
    en_high = v["en"][-1]
    t_en = waveform.first_crossing(time, v["en"], en_high / 2)
    t90 = waveform.envelope_reaches(time, lo_diff, 0.9 * swing, t_en) - t_en

    # Settling of the collector envelope from each run's start, the en edge or t = 0. A run that
    # ends outside the band has no settling time, and its other figures still stand.
    settles = {}
    for run, (run_time, differential, start) in {"enable": (time, collector_diff, t_en),
                                                 "settled": (settled_time, settled_collector_diff, settled_time[0])}.items():
        try:
            settles[run] = settle(run_time, differential, start, collector_final)
        except waveform.NotSettled as error:
            print(f"note: no settle_{run}_ns: {error}", file=sys.stderr)

    # en_buf against its settled level: 90 % time, sag after it, and the shortfall 3 ns after en
    en_buf_final = waveform.window(settled_time, s["en_buf"], settled_final)[1].mean()
    en_buf_t90 = waveform.first_crossing(time, v["en_buf"], 0.9 * en_buf_final, t_en)
    en_buf_after = waveform.window(time, v["en_buf"], en_buf_t90)[1]
    en_buf_late = numpy.interp(t_en + EN_BUF_LATE_S, time, v["en_buf"])

    power = numpy.mean(numpy.abs(waveform.window(time, v["vsup"] * v["isup"], final)[1]))

    # both runs write the same set of collector-emitter voltages
    vce_peaks = {}
    for run in ("settled", "enable"):
        _, vce = waveform.read(Path(folder) / f"lo_vce_{run}.data", VCE_COLUMNS)
        vce_peaks[run] = max(part.max() for part in vce)

    # ngspice counts each winding's current from its first node: into the collectors from vdd,
    # and out of the bases towards vbb, so the base currents enter with a minus sign
    windings = s["i_lc_p"] + s["i_lc_n"] - s["i_lb_p"] - s["i_lb_n"]
    figures = {
        "t90_ns": t90 * 1e9,
        "swing_mv": swing * 1e3,
        "vce_peak_v": max(vce_peaks.values()),
        "vce_peak_settled_v": vce_peaks["settled"],
        "vce_peak_enable_v": vce_peaks["enable"],
        "drift_mhz": drift_mhz(settled_time, settled_collector_diff, SETTLED_S),
        "power_mw": power * 1e3,
        "divide_ratio": f_lo / f_div,
        "f_lo_ghz": f_lo / 1e9,
        "en_buf_t90_ns": (en_buf_t90 - t_en) * 1e9,
        "en_buf_sag_mv": (en_buf_final - en_buf_after.min()) * 1e3,
        "en_buf_short_at_3ns_mv": (en_buf_final - en_buf_late) * 1e3,
        "buffer_transfer": swing / collector_swing,
        "tail_ma": waveform.window(settled_time, windings, settled_final)[1].mean() * 1e3,
        "emitter_dc_v": waveform.window(settled_time, s["e"], settled_final)[1].mean(),
        "vtail_v": waveform.window(settled_time, s["vtail"], settled_final)[1].mean(),
    }

    for run, seconds in settles.items():
        figures[f"settle_{run}_ns"] = seconds * 1e9
    if len(settles) == 2:
        figures["settle_ns"] = max(settles.values()) * 1e9

    # core amplitude of each side, settled
    for side in "pn":
        figures[f"collector_{side}_mv"] = waveform.amplitude(settled_time, s["c_" + side], settled_final) * 1e3
    figures["collector_mismatch_pct"] = 100 * abs(figures["collector_p_mv"] - figures["collector_n_mv"]) / (
        (figures["collector_p_mv"] + figures["collector_n_mv"]) / 2)

    # design review figures of the core, at the end of the enable run
    for side in "pn":
        collector, base = v["c_" + side], v["b_" + side]
        figures[f"base_ratio_{side}"] = waveform.amplitude(time, base, final) / waveform.amplitude(time, collector, final)
        figures[f"vbc_forward_peak_{side}_v"] = waveform.window(time, base - collector, final)[1].max()
        figures[f"vce_min_core_{side}_v"] = waveform.window(time, collector - v["e"], final)[1].min()
        figures[f"lo_{side}_min_v"] = waveform.window(time, v["lo_" + side], final)[1].min()

    pull_time, currents = waveform.read(Path(folder) / "lo_pulldown.data", 2)
    for side, current in zip("pn", currents):
        figures[f"pulldown_{side}_min_ma"] = waveform.window(pull_time, current, pull_time[-1] - FINAL_S)[1].min() * 1e3
    return figures


def bracket_step(codes, frequencies, target=TARGET_HZ):
    """The code step that brackets the target, from a straight line through 1/f^2 against code.

    The bank adds capacitance linearly with code, so 1/f^2 is close to linear; this is an
    estimate from the codes that were simulated, not a simulation of the two codes."""
    codes, inverse = numpy.asarray(codes, float), 1 / numpy.asarray(frequencies, float) ** 2
    if len(codes) < 2 or len(set(codes)) < 2:
        raise WaveformError("need at least two codes to estimate a step")
    slope, offset = numpy.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise WaveformError("frequency does not fall with code")
    code = (target ** -2 - offset) / slope
    below = min(max(int(numpy.floor(code)), 0), 30)

    def at(c):
        return (offset + slope * c) ** -0.5

    return below, at(below) - at(below + 1)


def range_(folder):
    figures, found, drifts = {}, [], []
    for code in RANGE_CODES:
        time, (diff,) = waveform.read(Path(folder) / f"range_code{code}.data", 1)
        f = waveform.frequency(time, diff, SETTLED_AT_S, periods=100)
        figures[f"f_code{code}_ghz"] = f / 1e9
        found.append(f)
        drifts.append(drift_mhz(time, diff, SETTLED_AT_S))
        figures[f"drift_code{code}_mhz"] = drifts[-1]
    figures["drift_mhz"] = max(drifts)
    below, step = bracket_step(RANGE_CODES, found)
    figures["code_below_60ghz"] = below
    figures["step_near_60ghz_mhz"] = step / 1e6
    return figures


def divider(folder):
    """Input and output frequency of the divider and its start from en, with the tester's pads and with them open."""
    figures = {}
    for suffix, name in (("", "divider_pads.data"), ("_open", "divider_open.data")):
        time, (input_diff, output_diff, enable) = waveform.read(Path(folder) / name, 3)
        f_in = waveform.frequency(time, input_diff, DIVIDER_FROM_S, periods=DIVIDER_PERIODS)
        f_out = waveform.frequency(time, output_diff, DIVIDER_FROM_S, periods=DIVIDER_PERIODS)
        t_en = waveform.first_crossing(time, enable, enable[-1] / 2)
        final = waveform.amplitude(time, output_diff, DIVIDER_FROM_S)
        figures[f"f_out{suffix}_ghz"] = f_out / 1e9
        figures[f"divide_ratio{suffix}"] = f_in / f_out
        figures[f"t90{suffix}_ns"] = (waveform.envelope_reaches(time, output_diff, 0.9 * final, t_en) - t_en) * 1e9
    return figures


def ring_amplitude(time, value, start, stop):
    """Half the peak-to-peak of a ringing signal about its own straight-line trend in the window."""
    time, value = waveform.window(time, value, start, stop)
    trend = numpy.polyval(numpy.polyfit(time - start, value, 1), time - start)
    residual = value - trend
    return (residual.max() - residual.min()) / 2


def common_mode(folder):
    """Growth of the common-mode ring after an equal kick at both collectors.

    The ratio of its amplitude in the later window to the earlier one is below 1 when the
    common-mode loop gain is below 1. The differential mode must stay well below the common
    mode's first ring, or the common mode seen is the oscillation's own second harmonic. A
    small differential part remains from the divider, which free-runs with no clock here."""
    time, (common, differential, vtail) = waveform.read(Path(folder) / "common_mode.data", 3)
    if time[-1] < CM_LATE_S[1]:
        raise WaveformError(f"the run ends at {time[-1]:.3g} s, before the late window ends at {CM_LATE_S[1]:.3g} s")
    early = ring_amplitude(time, common, *CM_EARLY_S)
    late = ring_amplitude(time, common, *CM_LATE_S)
    if early <= 0:
        raise WaveformError("the common mode does not ring after the kick")
    dm_late = ring_amplitude(time, differential, *CM_LATE_S)
    if dm_late > CM_DIFFERENTIAL_SHARE * early:
        raise WaveformError(f"the differential mode reached {dm_late * 1e3:.3g} mV, so the common-mode ring is not alone")

    # The loop holds the tail gate at its largest only once it has stopped moving, and a smaller
    # tail damps the common mode more, so a kick before that would flatter the ratio.
    rest = waveform.window(time, vtail, CM_KICK_S - CM_REST_S, CM_KICK_S)[1]
    rise = rest[-1] - rest[0]
    if abs(rise) > CM_REST_SHARE * abs(rest[-1]):
        raise WaveformError(f"vtail still moved by {rise * 1e3:.3g} mV to {rest[-1]:.3g} V in the {CM_REST_S:.3g} s "
                            "before the kick, so the enabled operating point was not reached")
    return {"cm_ratio": late / early, "cm_early_mv": early * 1e3, "dm_late_mv": dm_late * 1e3,
            "vtail_kick_v": rest[-1], "vtail_rise_mv": rise * 1e3}


def step_response(times, envelope, step_at, window=LOOP_WINDOW_S):
    """Overshoot of an envelope after a step, in percent of the step it made.

    The level before is the mean over the window before the step, the new level the mean over the
    last window. A baseline that still drifts by more than half the step, or a step that moves the
    envelope by less than 2 %, gives no figure."""
    times, envelope = numpy.asarray(times, float), numpy.asarray(envelope, float)
    end = times[-1]
    if end - step_at < 2 * window:
        raise WaveformError(f"the envelope ends {end - step_at:.3g} s after the step, {2 * window:.3g} s needed")
    before_times, before = waveform.window(times, envelope, step_at - window, step_at)
    final = waveform.window(times, envelope, end - window)[1].mean()
    level = before.mean()
    step = final - level
    if abs(step) < LOOP_LEAST_STEP * level:
        raise WaveformError(f"the step moved the envelope by {100 * step / level:.3g} %, so the loop did not follow it")
    drift = numpy.polyfit(before_times - step_at, before, 1)[0] * window
    if abs(drift) > LOOP_DRIFT_SHARE * abs(step):
        raise WaveformError(f"the envelope still drifts by {drift * 1e3:.3g} mV a window before the step, against a step of {step * 1e3:.3g} mV")
    after = waveform.window(times, envelope, step_at)[1]
    extreme = after.max() if step > 0 else after.min()
    return {"overshoot_pct": 100 * (extreme - final) / step, "before_mv": level * 1e3, "after_mv": final * 1e3,
            "step_pct": 100 * step / level, "drift_mv": drift * 1e3}


def loop(folder):
    """Envelope of the differential collector voltage around the IREF step of the loop bench."""
    time, (differential, vtail) = waveform.read(Path(folder) / "loop_wave.data", 2)
    times, envelope = waveform.envelope(time, differential, SETTLED_AT_S)
    figures = step_response(times, envelope, LOOP_STEP_S)
    figures["drift_mhz"] = drift_mhz(time, differential, LOOP_STEP_S)
    figures["vtail_v"] = waveform.window(time, vtail, time[-1] - LOOP_WINDOW_S)[1].mean()
    return figures


BENCHES = {"lo": lo, "range": range_, "divider": divider, "common_mode": common_mode, "loop": loop}


def report(figures):
    """Print each figure as the sign-off reads it, name = number."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m warpi.figures {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except WaveformError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
