"""The real-number model's parameters from block simulations at one corner, and its agreement with the transistors."""

import ast
import csv
import math
import operator
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import waveform
from .figures import DRIFT_PERIODS, EDGE_S, SETTLED_AT_S, drift_mhz, report
from .ngspice import ROOT, SimulationError, analysis_seconds, children_cpu_seconds, fixture_deck, run, setting

CODES = range(32)
FIT_CODE = 16
TARGET_HZ = 60e9
TYPICAL_CORNER = "tt_27C_1v20"
DRIFT_TEMPS_C = (0.0, 85.0)

TRANSFORMER = ROOT / "spice" / "warpi_transformer.spice"
MODEL_SOURCES = (ROOT / "rtl" / "warpi_model.sv", ROOT / "rtl" / "warpi_model_sweep.sv")
PARAMS_NAME = "model.params"

# transient runs
STEP = "0.2p"
EDGE_LENGTH_S = 50e-12
READ_PERIODS = DRIFT_PERIODS
# the read window, whose two halves give the drift, with a 15 % margin that holds down to about
# 52 GHz; each nanosecond costs about 28 CPU seconds a run
STOP_S = SETTLED_AT_S + (READ_PERIODS + 2) / TARGET_HZ * 1.15
# The lo bench sizes its seed from .noise, which KLU cannot run, so we use a fixed level: the
# core's 47 pA/sqrt(Hz) at tt (lo bench, tt_27C_1v20) over the 1 THz band of 0.5 ps samples.
NOISE_A = 47e-6

# Transient runs at once, each a single-threaded ngspice; WARPI_MODEL_WORKERS overrides it.
WORKERS = int(os.environ.get("WARPI_MODEL_WORKERS", "2"))

# AC runs
BAND_HZ = (45e9, 75e9)
AC_POINTS = 601


class ModelError(RuntimeError):
    pass


class ParameterError(ValueError):
    pass


# equation 5 and its inverse

def f_eq5(l1, l2, c1, c2, cin):
    """Oscillation frequency of the pi network, from the reference's equation 5.

    "Transformer-coupled pi-network differential CMOS oscillator circuit topology", section 2.1.
    The windings are the primed ones, already multiplied by (1 + k)."""
    a = c1 * l1 + c1 * l2 + c2 * l1 + cin * l2
    root = math.sqrt((c1 * l1 + c1 * l2) ** 2 + 2 * c1 * (l1 - l2) * (c2 * l1 - cin * l2) + (c2 * l1 - cin * l2) ** 2)
    return math.sqrt((a - root) / (2 * l1 * l2 * (c1 * c2 + c1 * cin + c2 * cin))) / (2 * math.pi)


def solve_c2(l1, l2, c1, cin, frequency):
    """C2' that puts the lower resonance of the network at the given frequency.

    The real part of equation 4's denominator, w^4 L1'L2'(C1'C2' + C1'Cin + C2'Cin)
    - w^2 (C1'L1' + C1'L2' + C2'L1' + Cin L2') + 1, is linear in C2', so it is solved directly,
    and the result is checked to be the lower root and not the upper one."""
    w2 = (2 * math.pi * frequency) ** 2
    slope = w2 * w2 * l1 * l2 * (c1 + cin) - w2 * l1
    offset = w2 * w2 * l1 * l2 * c1 * cin - w2 * (c1 * l1 + c1 * l2 + cin * l2) + 1
    if slope == 0:
        raise ModelError(f"no C2' resonates at {frequency / 1e9:.4g} GHz with C1' {c1:.4g} F and Cin {cin:.4g} F")
    c2 = -offset / slope
    if c2 <= 0:
        raise ModelError(f"{frequency / 1e9:.4g} GHz needs a negative C2' ({c2:.4g} F) with C1' {c1:.4g} F and Cin {cin:.4g} F")
    found = f_eq5(l1, l2, c1, c2, cin)
    if abs(found / frequency - 1) > 1e-9:
        raise ModelError(f"{frequency / 1e9:.6g} GHz is the network's upper resonance for C2' {c2:.4g} F "
                         f"(the lower one is {found / 1e9:.6g} GHz)")
    return c2


# transformer windings

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def evaluate(text, known):
    """A parameter's value: a SPICE number, or arithmetic in braces on parameters already read."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in known:
                raise ValueError(f"unknown parameter '{node.id}'")
            return known[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ValueError(f"cannot evaluate '{text}'")

    try:
        return value(ast.parse(text[1:-1], mode="eval"))
    except SyntaxError:
        raise ValueError(f"cannot evaluate '{text}'") from None


def windings(path=TRANSFORMER):
    """L1, L2 (henry) and k from the .param lines of the transformer model."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the transformer model ({error})") from None

    # join continuation lines, keeping the first line's number
    statements = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and statements:
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])

    known, where = {}, {}
    for number, line in statements:
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(words[0]):]):
            try:
                known[name.lower()] = evaluate(text, known)
            except ValueError as error:
                known.pop(name.lower(), None)
                where[name.lower()] = f"{path} line {number}: {name} = {text}: {error}"
    values = []
    for name in ("l1", "l2", "k"):
        if name not in known:
            raise ModelError(where.get(name, f"{path}: no .param line sets {name}"))
        values.append(known[name])
    l1, l2, k = values
    if l1 <= 0 or l2 <= 0 or not 0 < k < 1:
        raise ModelError(f"{path}: l1 = {l1:g}, l2 = {l2:g}, k = {k:g} make no transformer")
    return l1, l2, k


# the parameter file

@dataclass
class Row:
    c1: float
    c2: float
    cin: float


@dataclass
class Parameters:
    corner: str
    temp_c: float
    l1: float
    l2: float
    k: float
    large_signal: float
    rows: list

    def frequency(self, code):
        row = self.rows[code]
        return self.large_signal * f_eq5((1 + self.k) * self.l1, (1 + self.k) * self.l2, row.c1, row.c2, row.cin)


def write_parameters(path, parameters, source):
    if len(parameters.rows) != len(CODES):
        raise ParameterError(f"{path}: {len(parameters.rows)} code rows, {len(CODES)} needed")
    lines = [
        f"# Warpi real-number model parameters, {parameters.corner}",
        f"# generated by python3 -m warpi.model (make model CORNER={parameters.corner}) from {source}; do not edit",
        "warpi_model 1",
        f"corner {parameters.corner}",
        f"temp_c {parameters.temp_c:g}",
        f"l1_h {parameters.l1:.9e}",
        f"l2_h {parameters.l2:.9e}",
        f"k {parameters.k:.9g}",
        f"large_signal {parameters.large_signal:.9f}",
    ]
    for code, row in zip(CODES, parameters.rows):
        lines.append(f"code {code} c1_f {row.c1:.9e} c2_f {row.c2:.9e} cin_f {row.cin:.9e}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file, refused with the file and line at the first thing out of place."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error})") from None

    items = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    while items and items[0][1][0].startswith("#"):
        items.pop(0)
    position = 0

    def take(expected):
        nonlocal position
        if position >= len(items):
            raise ParameterError(f"{path}: the file ends where '{expected}' was expected")
        number, words = items[position]
        position += 1
        if words[0].startswith("#"):
            raise ParameterError(f"{path} line {number}: a comment after the first item")
        return number, words

    def number_of(number, name, text, positive=True):
        try:
            value = float(text)
        except ValueError:
            raise ParameterError(f"{path} line {number}: {name} '{text}' is not a number") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise ParameterError(f"{path} line {number}: {name} must be positive, found {text}")
        return value

    def item(name, positive=True):
        number, words = take(name)
        if words[0] != name or len(words) != 2:
            raise ParameterError(f"{path} line {number}: expected '{name} VALUE', found '{' '.join(words)}'")
        return number_of(number, name, words[1], positive)

    number, words = take("warpi_model 1")
    if words != ["warpi_model", "1"]:
        raise ParameterError(f"{path} line {number}: expected the header 'warpi_model 1', found '{' '.join(words)}'")
    number, words = take("corner")
    if words[0] != "corner" or len(words) != 2:
        raise ParameterError(f"{path} line {number}: expected 'corner NAME', found '{' '.join(words)}'")
    corner = words[1]
    # 0 C is a corner's temperature, so temp_c alone may be zero or negative
    temp_c = item("temp_c", positive=False)
    l1, l2, k = item("l1_h"), item("l2_h"), item("k")
    if k >= 1:
        raise ParameterError(f"{path}: k must be below 1, found {k:g}")
    large_signal = item("large_signal")

    rows = []
    for code in CODES:
        number, words = take(f"code {code}")
        if words[0] == "end":
            raise ParameterError(f"{path} line {number}: code {code} missing before 'end'")
        if len(words) != 8 or words[0] != "code" or words[2::2] != ["c1_f", "c2_f", "cin_f"]:
            raise ParameterError(f"{path} line {number}: expected 'code {code} c1_f X c2_f X cin_f X', found '{' '.join(words)}'")
        if words[1] != str(code):
            if words[1].isdigit() and int(words[1]) < code:
                raise ParameterError(f"{path} line {number}: code {words[1]} repeated or out of order, code {code} expected")
            raise ParameterError(f"{path} line {number}: code {code} missing, found code {words[1]}")
        rows.append(Row(*(number_of(number, f"code {code} {name}", text) for name, text in zip(words[2::2], words[3::2]))))
    number, words = take("end")
    if words != ["end"]:
        raise ParameterError(f"{path} line {number}: expected 'end' after code {CODES[-1]}, found '{' '.join(words)}'")
    if position < len(items):
        number, words = items[position]
        raise ParameterError(f"{path} line {number}: text after 'end': '{' '.join(words)}'")
    return Parameters(corner, temp_c, l1, l2, k, large_signal, rows)


# the SystemVerilog model

SWEEP_LINE = re.compile(r"^code (\d+) f_hz (\S+)$")


def parse_sweep(text, source="the model sweep"):
    """The 32 frequencies that the sweep prints, refused unless every code is there in order, then `done`."""
    frequencies, finished = [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if finished:
            raise ModelError(f"{source} line {number}: output after 'done': '{line}'")
        if line.startswith("error"):
            raise ModelError(f"{source} line {number}: {line}")
        if line == "done":
            finished = True
            continue
        found = SWEEP_LINE.match(line)
        if not found:
            raise ModelError(f"{source} line {number}: unexpected output '{line}'")
        code = int(found.group(1))
        if code != len(frequencies):
            raise ModelError(f"{source} line {number}: code {code} where code {len(frequencies)} was expected")
        try:
            value = float(found.group(2))
        except ValueError:
            raise ModelError(f"{source} line {number}: frequency '{found.group(2)}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{source} line {number}: frequency {found.group(2)} is not a positive number")
        frequencies.append(value)
    if len(frequencies) != len(CODES):
        raise ModelError(f"{source}: {len(frequencies)} codes, {len(CODES)} expected")
    if not finished:
        raise ModelError(f"{source}: no 'done' after the last code")
    return frequencies


def sweep(params, folder=None, sources=MODEL_SOURCES):
    """The SystemVerilog model's frequency at each code for a parameter file, in Hz.

    The sweep is compiled and run in the given folder, or in a temporary one."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="warpi_model_") as scratch:
            return sweep(params, scratch, sources)
    folder, params = Path(folder), Path(params).resolve()
    for source in sources:
        if not Path(source).is_file():
            raise ModelError(f"{source}: the model's source is missing")
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", "warpi_model_sweep", *map(str, sources)],
                               cwd=folder, capture_output=True, text=True)
        if built.returncode:
            raise ModelError(f"iverilog could not compile the model: {(built.stdout + built.stderr).strip()}")
        done = subprocess.run(["vvp", "warpi_model_sweep", f"+params={params}"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"{error.filename} is not on PATH, so the model cannot run") from None
    (folder / "model_sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        problem = next((line for line in done.stdout.splitlines() if line.startswith("error")), f"exit code {done.returncode}")
        raise ModelError(f"the model refused {params}: {problem}")
    return parse_sweep(done.stdout, f"the model sweep on {params}")


# transistor runs

TRANSIENT = """
* KLU gives crossings within 9 fs of the default solver on this macro at about 40 % less CPU.
* It breaks .noise, which this deck does not run.
.option klu

* en low, then a 50 ps edge through 1 kohm
Ven en_step 0 PWL(0 0 {edge:.6g} 0 {edge_end:.6g} {{vdd}})
Ren en_step en 1k

* The start grows from a seeded random current across the collectors, never a kick. The samples
* sit 0.13 ps off the picosecond grid, so that no noise breakpoint falls on the stop time.
Vnoise noise_unit 0 TRRANDOM(1 0.5p 0.13p 1 0)
Bnoise xdut.c_p xdut.c_n I={noise:.6g}*v(noise_unit)

* the divider's latches start from noise too
Vnoise_divider divider_unit 0 TRRANDOM(1 0.5p 0.13p 1 0)
Bnoise_divider xdut.xdivider.m_p xdut.xdivider.m_n I=10u*v(divider_unit)

.control
option temp={temp:g}
save v(xdut.c_p) v(xdut.c_n) v(xdut.vtail)
tran {step} {stop:.6g} 0 {step}
let diff = v(xdut.c_p) - v(xdut.c_n)
wrdata {name}.data diff v(xdut.vtail)
rusage time
.endc
"""

ANALYSIS_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def check_temperature(log, temp, name):
    """Every analysis in the log ran at the given temperature."""
    found = [float(value) for value in ANALYSIS_TEMP.findall(log)]
    if not found:
        raise ModelError(f"{name}.log does not say at which temperature it ran")
    wrong = [value for value in found if abs(value - temp) > 1e-6]
    if wrong:
        raise ModelError(f"{name} ran at {wrong[0]:g} C, not {temp:g} C")


@dataclass
class Transient:
    frequency: float
    vtail: float
    drift_mhz: float
    analysis_s: float


def read_transient(time, diff, vtail, start=SETTLED_AT_S, periods=READ_PERIODS):
    """Frequency over the first whole periods from start, the tail gate's mean over the same
    window, and the drift between its two halves."""
    times = waveform.crossings(*waveform.window(time, diff, start))
    if len(times) < periods + 1:
        raise waveform.WaveformError(f"only {max(len(times) - 1, 0)} whole periods after {start:g} s, {periods} needed")
    begin, end = times[0], times[periods]
    frequency = periods / (end - begin)
    grid = numpy.linspace(begin, end, 2001)
    level = numpy.interp(grid, time, vtail).mean()
    return frequency, level, drift_mhz(time, diff, start, periods // 2)


def transient(code, temp):
    name = f"model_tran_{temp:g}c_code{code}"
    body = TRANSIENT.format(edge=EDGE_S, edge_end=EDGE_S + EDGE_LENGTH_S, noise=NOISE_A, temp=temp,
                            step=STEP, stop=STOP_S, name=name)
    folder = run(name, fixture_deck(f"model transistor run at code {code}, {temp:g} C", code, body))
    log = (folder / f"{name}.log").read_text()
    check_temperature(log, temp, name)
    time, (diff, vtail) = waveform.read(folder / f"{name}.data", 2)
    return Transient(*read_transient(time, diff, vtail), analysis_seconds(log))


def transients(pairs):
    """Transient runs for (code, temperature) pairs, in parallel."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda pair: transient(*pair), pairs))


# block simulations

AC_NETLIST = """
.param vtail_hold=0.5

Ven en_src 0 {{vdd}}
Ren en_src en 1k

* The amplitude loop's bandwidth is far below 60 GHz, so at the tank the tail gate is AC-grounded.
* This source holds it at the level that the loop settled to in the code's transient run.
Vhold xdut.vtail 0 {{vtail_hold}}

* test current into c_p and out of c_n
Itest xdut.c_n xdut.c_p DC 0 AC 1

.control
"""

AC_CODE = """
alterparam code={code}
alterparam vtail_hold={vtail:.9g}
reset
* option temp after reset, because reset restores the header's .temp
option temp={temp:g}
op
echo "operating point {code}"
print {probes}
echo "end of operating point {code}"
ac lin {points} {low:.6g} {high:.6g}
let susceptance = imag(1 / (v(xdut.c_p) - v(xdut.c_n)))
wrdata {name}_code{code}.data susceptance
"""

# VBIC capacitances of the operating point, base-collector and base-emitter (cbcp, the parasitic
# transistor's collector-substrate junction, goes to C2')
BASE_COLLECTOR = ("cbc", "cbcx", "cbep")
BASE_EMITTER = ("cbe", "cbex")
SUBSTRATE = ("cbcp",)
OVERLAP = {"cbco": "base_collector", "cbeo": "base_emitter"}


@dataclass
class Core:
    """Instance names in the core for the p half, as ngspice knows them."""
    hbts: list
    pi_capacitors: list
    wires: list


def core_devices(netlist):
    """The HBTs, the pi capacitors and the wire capacitors between c_p and b_p in the core's netlist."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+warpi_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ModelError(f"{netlist}: no warpi_core subcircuit")
    hbts, pi, wires = [], [], []
    pair = {"c_p", "b_p"}
    for line in found.group(1).splitlines():
        words = line.lower().split()
        if len(words) < 3 or words[0].startswith(("*", "+", ".")):
            continue
        name = words[0]
        if name.startswith("x") and any(word == "npn13g2" for word in words) and words[1:3] == ["c_p", "b_p"]:
            hbts.append(f"q.xdut.xcore.{name}.qnpn13g2")
        elif name.startswith("x") and "cap_cmim" in words and set(words[1:3]) == pair:
            pi.append(f"c.xdut.xcore.{name}.c1")
        elif name.startswith("c") and set(words[1:3]) == pair:
            wires.append(f"c.xdut.xcore.{name}")
    if not hbts or not pi:
        raise ModelError(f"{netlist}: found {len(hbts)} HBTs and {len(pi)} cap_cmim between c_p and b_p in warpi_core")
    return Core(hbts, pi, wires)


def probes(core):
    names = [f"@{hbt}[{quantity}]" for hbt in core.hbts for quantity in BASE_COLLECTOR + BASE_EMITTER + SUBSTRATE]
    names += [f"@{device}[capacitance]" for device in core.pi_capacitors + core.wires]
    return names


def overlaps(log, core):
    """The VBIC overlap capacitances, which are model parameters and not operating-point values."""
    values = {}
    for quantity, side in OVERLAP.items():
        found = re.findall(rf"^\s*{quantity}\s+(\S+)\s*$", log, re.M)
        if len(found) != len(core.hbts):
            raise ModelError(f"the log shows {quantity} for {len(found)} HBTs, {len(core.hbts)} expected")
        values[side] = sum(float(value) for value in found)
    return values


@dataclass
class Block:
    f_ss: float
    c1: float
    cin: float
    hbt: float


def read_operating_point(log, code, core):
    found = re.search(rf"operating point {code}\n(.*?)end of operating point {code}", log, re.S)
    if not found:
        raise ModelError(f"no operating point for code {code} in the AC log")
    values = {}
    for name, value in re.findall(r"^(@\S+)\s*=\s*(\S+)", found.group(1), re.M):
        values[name.lower()] = float(value)
    missing = [name for name in probes(core) if name.lower() not in values]
    if missing:
        raise ModelError(f"the AC log has no {missing[0]} at code {code}")
    return values


def resonance(frequency, susceptance, band=BAND_HZ):
    """The frequency where the susceptance rises through zero within the band, from a cubic
    through the four points round the crossing."""
    frequency, susceptance = numpy.asarray(frequency, float), numpy.asarray(susceptance, float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    frequency, susceptance = frequency[inside], susceptance[inside]
    rising = numpy.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise waveform.WaveformError(f"{len(rising)} rising zero crossings of the susceptance between "
                                     f"{band[0] / 1e9:g} and {band[1] / 1e9:g} GHz, one expected")
    index = rising[0]
    low, high = frequency[index], frequency[index + 1]
    chosen = slice(max(index - 1, 0), min(index + 3, len(frequency)))
    scale = high - low
    x, y = (frequency[chosen] - low) / scale, susceptance[chosen]
    polynomial = numpy.polynomial.Polynomial.fit(x, y, min(3, len(x) - 1), domain=[0, 1], window=[0, 1])
    roots = [root.real for root in polynomial.roots() if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if len(roots) != 1:
        # fall back on the straight line between the two points
        return low - susceptance[index] * scale / (susceptance[index + 1] - susceptance[index])
    return low + roots[0] * scale


def blocks(codes, vtails, temp, name, core):
    """Small-signal loop resonance and HBT capacitances at each code, in one ngspice run."""
    parts = [AC_NETLIST]
    for code, vtail in zip(codes, vtails):
        parts.append(AC_CODE.format(code=code, vtail=vtail, temp=temp, probes=" ".join(probes(core)),
                                    points=AC_POINTS, low=BAND_HZ[0], high=BAND_HZ[1], name=name))
    # the overlap capacitances are fixed model parameters, shown once
    parts.append("\n".join(f"showmod {hbt} : cbco cbeo" for hbt in core.hbts))
    parts.append("rusage time\n.endc")
    folder = run(name, fixture_deck(f"model block simulations at {temp:g} C", codes[0], "\n".join(parts)))
    log = (folder / f"{name}.log").read_text()
    check_temperature(log, temp, name)
    overlap = overlaps(log, core)

    results = {}
    for code in codes:
        values = read_operating_point(log, code, core)
        count = len(core.hbts)

        def total(quantities):
            return sum(values[f"@{hbt}[{quantity}]"] for hbt in core.hbts for quantity in quantities) / count

        pi = sum(values[f"@{device}[capacitance]"] for device in core.pi_capacitors + core.wires)
        base_collector = total(BASE_COLLECTOR) + overlap["base_collector"] / count
        base_emitter = total(BASE_EMITTER) + overlap["base_emitter"] / count
        ac = waveform.read(folder / f"{name}_code{code}.data", 1)
        results[code] = Block(f_ss=resonance(ac[0], ac[1][0]), c1=pi + base_collector, cin=base_emitter,
                              hbt=base_collector + base_emitter + total(SUBSTRATE))
    return results, analysis_seconds(log)


# the bench

def fit(blocks_at, l1, l2, k):
    """Rows of C1', C2' and Cin from each code's block simulation."""
    rows = {}
    for code, block in blocks_at.items():
        c2 = solve_c2((1 + k) * l1, (1 + k) * l2, block.c1, block.cin, block.f_ss)
        rows[code] = Row(block.c1, c2, block.cin)
    return rows


def main():
    try:
        figures = bench()
    except (SimulationError, waveform.WaveformError, ModelError, ParameterError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


def bench():
    folder = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    temp = float(setting("SIGNOFF_TEMP"))
    l1, l2, k = windings()
    core = core_devices(setting("SIGNOFF_NETLIST"))
    spent = 0.0

    # transistor runs
    runs = dict(zip(CODES, transients([(code, temp) for code in CODES])))
    spent += sum(result.analysis_s for result in runs.values())

    # block simulations and fit
    found, seconds = blocks(list(CODES), [runs[code].vtail for code in CODES], temp, "model_ac", core)
    spent += seconds
    rows = fit(found, l1, l2, k)
    fitted = f_eq5((1 + k) * l1, (1 + k) * l2, rows[FIT_CODE].c1, rows[FIT_CODE].c2, rows[FIT_CODE].cin)
    parameters = Parameters(corner, temp, l1, l2, k, runs[FIT_CODE].frequency / fitted, [rows[code] for code in CODES])
    params = folder / PARAMS_NAME
    write_parameters(params, parameters, f"each code's transient run and small-signal loop resonance at {corner}")

    # the model on its own file; the Python equation must agree with it, because the drift uses it
    model = sweep(params, folder)
    for code in CODES:
        if abs(model[code] / parameters.frequency(code) - 1) > 1e-7:
            raise ModelError(f"the model gives {model[code]:.9e} Hz at code {code}, the bench's equation "
                             f"{parameters.frequency(code):.9e} Hz")

    tran = [runs[code].frequency for code in CODES]
    errors = [100 * abs(model[code] - tran[code]) / tran[code] for code in CODES]
    worst = max(CODES, key=lambda code: errors[code])
    slope_model = (model[FIT_CODE - 1] - model[FIT_CODE + 1]) / 2
    slope_tran = (tran[FIT_CODE - 1] - tran[FIT_CODE + 1]) / 2
    figures = {
        "max_error_pct": errors[worst],
        "worst_code": worst,
        "slope16_model_mhz": slope_model / 1e6,
        "slope16_tran_mhz": slope_tran / 1e6,
        "slope16_error_pct": 100 * (slope_model - slope_tran) / slope_tran,
        "large_signal": parameters.large_signal,
    }

    # the HBTs' share of the single-ended tank capacitance: their own capacitances (base-emitter,
    # base-collector with overlaps, collector-substrate) over C1' + C2' + Cin at that code
    for code in (CODES[0], CODES[-1]):
        figures[f"hbt_share_code{code}"] = found[code].hbt / (rows[code].c1 + rows[code].c2 + rows[code].cin)

    # drift over temperature after a 27 C trim, at typical only, with the 27 C scalar
    if corner == TYPICAL_CORNER:
        trimmed = min(CODES, key=lambda code: abs(model[code] - TARGET_HZ))
        codes = sorted({trimmed, FIT_CODE})
        pairs = [(code, t) for t in DRIFT_TEMPS_C for code in codes]
        hot_cold = dict(zip(pairs, transients(pairs)))
        spent += sum(result.analysis_s for result in hot_cold.values())
        at = {}
        for t in DRIFT_TEMPS_C:
            found_t, seconds = blocks(codes, [hot_cold[(code, t)].vtail for code in codes], t, f"model_ac_{t:g}c", core)
            spent += seconds
            rows_t = fit(found_t, l1, l2, k)
            for code in codes:
                row = rows_t[code]
                at[(code, t)] = parameters.large_signal * f_eq5((1 + k) * l1, (1 + k) * l2, row.c1, row.c2, row.cin)
        changes = [at[(trimmed, t)] - model[trimmed] for t in DRIFT_TEMPS_C]
        figures["drift_mhz"] = max(changes, key=abs) / 1e6
        figures["drift_code"] = trimmed
        cold, hot = DRIFT_TEMPS_C
        figures["tc_mhz_per_k"] = (at[(FIT_CODE, hot)] - at[(FIT_CODE, cold)]) / (hot - cold) / 1e6
        figures["drift_tran_mhz"] = max((hot_cold[pair].drift_mhz for pair in pairs))

    figures["tran_drift_mhz"] = max(runs[code].drift_mhz for code in CODES)
    figures["analysis_s"] = spent
    figures["cpu_s"] = children_cpu_seconds()

    with open(folder / "model_codes.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "f_tran_hz", "f_ss_hz", "f_model_hz", "vtail", "c1_f", "c2_f", "cin_f"])
        for code in CODES:
            row = rows[code]
            writer.writerow([code, f"{tran[code]:.9e}", f"{found[code].f_ss:.9e}", f"{model[code]:.9e}",
                             f"{runs[code].vtail:.6f}", f"{row.c1:.6e}", f"{row.c2:.6e}", f"{row.cin:.6e}"])
    return figures


if __name__ == "__main__":
    sys.exit(main())
