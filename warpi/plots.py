"""The datasheet's curves, drawn from the run folders of the last sign-off run."""

import csv
import io
from pathlib import Path

import numpy

from . import waveform
from .figures import LO_VECTORS

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
# bins wider than two LO periods over the 6 ns run, so the band reads as the envelope
BAND_BINS = 150
PALETTE_COLOURS = 64
CORNER_COLOURS = {"tt_27C_1v20": "tab:blue", "ss_0C_1v14": "tab:orange", "ff_85C_1v26": "tab:red"}

MODEL_COLUMNS = ("code", "f_tran_hz", "f_ss_hz", "f_model_hz", "vtail", "c1_f", "c2_f", "cin_f")
ISF_COLUMNS = ("phase_index", "phase_rad", "step_rad", "isf_rad_per_c")


class PlotError(ValueError):
    pass


def read_table(path, columns):
    """Rows of a CSV file as floats, keyed by column; every listed column must be there."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [name for name in columns if name not in (reader.fieldnames or ())]
        if absent:
            raise PlotError(f"{path}: no column {', '.join(absent)} (expected {', '.join(columns)})")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no rows")
    table = {}
    for name in columns:
        try:
            table[name] = numpy.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: column {name} holds a value that is not a number") from None
        if not numpy.all(numpy.isfinite(table[name])):
            raise PlotError(f"{path}: column {name} holds a value that is not finite")
    return table


def model_codes(path):
    table = read_table(path, MODEL_COLUMNS)
    order = numpy.argsort(table["code"])
    return {name: values[order] for name, values in table.items()}


def isf(path):
    table = read_table(path, ISF_COLUMNS)
    order = numpy.argsort(table["phase_index"])
    return {name: values[order] for name, values in table.items()}


def enable_run(folder, vectors=LO_VECTORS):
    """Time, the LO, the collector envelope, vtail and the divided output of the lo bench's enable run."""
    wanted = ("c_p", "c_n", "lo_p", "lo_n", "div_p", "div_n", "vtail")
    absent = [name for name in wanted if name not in vectors]
    if absent:
        raise PlotError(f"the lo bench writes no {', '.join(absent)} into lo_wave.data (its vectors: {' '.join(vectors)})")
    try:
        time, columns = waveform.read(Path(folder) / "lo_wave.data", len(vectors))
    except waveform.WaveformError as error:
        raise PlotError(f"{error} (the lo bench's enable run, whose vectors are {' '.join(vectors)})") from None
    v = dict(zip(vectors, columns))
    envelope_time, envelope = waveform.envelope(time, v["c_p"] - v["c_n"])
    return {
        "time": time,
        "lo": v["lo_p"] - v["lo_n"],
        "envelope_time": envelope_time,
        "envelope": envelope,
        "vtail": v["vtail"],
        "divided": v["div_p"] - v["div_n"],
    }


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def _finish(pyplot, figure, path, note):
    figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    figure.text(0.995, 0.005, note, ha="right", va="bottom", fontsize=6.5, color="0.35")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(figure)

    # a 64-colour palette keeps each PNG well under 100 kB
    from PIL import Image

    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(PALETTE_COLOURS).save(path, optimize=True)
    return path


def frequency_plot(tables, path, note):
    """Frequency against code, transistors as markers and the model as lines, one colour per corner."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    for corner, table in tables.items():
        colour = CORNER_COLOURS.get(corner)
        axes.plot(table["code"], table["f_model_hz"] / 1e9, "-", color=colour, label=f"{corner} model")
        axes.plot(table["code"], table["f_tran_hz"] / 1e9, "o", color=colour, markersize=3.5, label=f"{corner} transistors")
    axes.axhline(60, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_title("Frequency against code (generated)")
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    return _finish(pyplot, figure, path, note)


def band(time, value, bins=BAND_BINS):
    """Least and greatest value in each of equal time bins, with the bins' centres."""
    edges = numpy.linspace(time[0], time[-1], bins + 1)
    index = numpy.clip(numpy.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    low = numpy.full(bins, numpy.inf)
    high = numpy.full(bins, -numpy.inf)
    numpy.minimum.at(low, index, value)
    numpy.maximum.at(high, index, value)
    filled = numpy.isfinite(low)
    centres = (edges[:-1] + edges[1:]) / 2
    return centres[filled], low[filled], high[filled]


def startup_plot(run, path, note, title):
    """The LO, the collector envelope, vtail and the divided output after the enable edge."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    time_ns = run["time"] * 1e9

    # The 60 GHz traces are drawn as their least and greatest value per bin, because hundreds of
    # cycles across 800 pixels alias into a moire pattern and bloat the PNG.
    centres, low, high = band(time_ns, run["lo"])
    axes[0].fill_between(centres, low, high, color="tab:blue", linewidth=0)
    axes[0].set_ylabel("LO (V)")
    axes[1].plot(run["envelope_time"] * 1e9, run["envelope"], color="tab:green")
    axes[1].set_ylabel("collector\nenvelope (V)")
    axes[2].plot(time_ns, run["vtail"], color="tab:purple")
    axes[2].set_ylabel("vtail (V)")
    centres, low, high = band(time_ns, run["divided"])
    axes[3].fill_between(centres, low, high, color="tab:orange", linewidth=0)
    axes[3].set_ylabel("divided (V)")
    axes[3].set_xlabel("time (ns)")
    axes[3].set_xlim(time_ns[0], time_ns[-1])
    axes[0].set_title(f"{title} (generated)")
    return _finish(pyplot, figure, path, note)


def isf_plot(tables, path, note):
    """The ISF over one period at each corner."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    for corner, table in tables.items():
        axes.plot(table["phase_rad"], table["isf_rad_per_c"] * 1e-15, "o-", color=CORNER_COLOURS.get(corner), markersize=3.5, label=corner)
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlabel("injection phase (rad)")
    axes.set_ylabel("ISF (rad/fC)")
    axes.set_xlim(0, 2 * numpy.pi)
    axes.set_title("Impulse sensitivity function from charge injection at 16 phases (generated)")
    axes.legend(fontsize=8)
    return _finish(pyplot, figure, path, note)
