import json
import math

import pytest

from warpi import datasheet
from warpi.figures import LO_VECTORS

CORNER = "tt_27C_1v20"

LIMITS = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27C_1v20"
process = "tt"
vdd = 1.20
temp = 27

[[spec]]
name = "range_top"
figure = "range.f_code0_ghz"
min = 61.5
unit = "GHz"
about = "oscillation frequency at code 0"

[[spec]]
name = "trim_error"
figure = "trim.error_mhz"
min = -200
max = 200
unit = "MHz"
about = "frequency error after trim"

[[spec]]
name = "phase_noise"
figure = "phase_noise.pn_1mhz_dbc"
max = -84
unit = "dBc/Hz"
about = "estimate at 1 MHz offset"

[[spec]]
name = "startup"
figure = "lo.t90_ns"
max = 3.0
unit = "ns"
at = {code = [0]}
about = "enable to 90% of final LO amplitude"

[[spec]]
name = "model_agreement"
figure = "model.max_error_pct"
max = 0.3
unit = "%"
about = "largest frequency difference between the model and the transistors"
"""

MACRO_CONFIG = """
include = "signoff/warpi.limits.toml"

[library]
cells = ["warpi_core", "warpi_bank", "warpi_bias"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "warpi_core"
layout = "build/layout/warpi_core.gds"

[[cell]]
name = "warpi_bank"
layout = "build/layout/warpi_bank.gds"

[[bench]]
name = "range"
deck = "benches/range.sp"

[[bench]]
name = "lo"
deck = "benches/range.sp"

[[bench]]
name = "trim"
command = "python3 -m warpi.trim"
cell = ["warpi_core", "warpi_bank", "warpi_bias"]

[[bench]]
name = "phase_noise"
command = "python3 -m warpi.phase_noise"
cell = ["warpi_core", "warpi_bank", "warpi_bias"]

[[bench]]
name = "model"
command = "python3 -m warpi.model"

[[spec]]
name = "range_drift"
figure = "range.drift_mhz"
max = 5
unit = "MHz"
about = "settled for what the range bench reads"
"""

CELL_CONFIG = """
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27C_1v20"
process = "tt"
vdd = 1.20
temp = 27

[library]
cells = ["{cell}"]
layout = "build/layout/{{cell}}.gds"
schematic = "build/xschem/{{cell}}.spice"

[[bench]]
name = "own"
deck = "benches/own_{cell}.sp"

[[spec]]
name = "{cell}_row"
figure = "own.value"
max = 1
unit = "ratio"
about = "the {cell} row"
"""

MACRO_VALUES = [
    ("range_top", CORNER, "63.7", "GHz"),
    ("trim_error", CORNER, "105.07", "MHz"),
    ("phase_noise", CORNER, "-85.9", "dBc/Hz"),
    ("startup", f"{CORNER} code=0", "1.09", "ns"),
    ("range_drift", CORNER, "6.07", "MHz"),
]

MACRO_TABLE = [
    ("oscillation frequency at code 0", "at least 61.5", "63.7", "GHz", CORNER, "63.7", "63.7", "met on the schematic"),
    ("frequency error after trim", "at least -200, at most 200", "105.07", "MHz", CORNER, "105.07", "105.07", "met on the schematic"),
    ("estimate at 1 MHz offset", "at most -84", "-85.9", "dBc/Hz", CORNER, "-85.9", "-85.9", "met on the schematic"),
    ("enable to 90% of final LO amplitude", "at most 3", "1.09", "ns", f"{CORNER} code=0", "1.09", "1.09", "met on the schematic"),
    ("largest frequency difference between the model and the transistors", "at most 0.3", "", "%", "", "", "", "not measured"),
    ("settled for what the range bench reads", "at most 5", "6.07", "MHz", CORNER, "6.07", "6.07", "missed on the schematic"),
]


def write_run(build, name, values, lines, report):
    spec = build / "signoff" / name / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (build / "signoff" / name / "report.json").write_text(json.dumps(report))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in values))
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    (spec / "table.md").write_text(header + "".join("| " + " | ".join(line) + " |\n" for line in lines))
    return spec


def lo_wave(path):
    rows = []
    for step in range(600):
        time = step * 1e-12
        envelope = 0.3 * (1 - math.exp(-time / 0.1e-9))
        lo = envelope * math.sin(2 * math.pi * 20e9 * time)
        values = {"lo_p": lo / 2, "lo_n": -lo / 2, "c_p": lo, "c_n": -lo, "div_p": 0.01 * math.sin(2 * math.pi * 10e9 * time), "vtail": 0.4 + envelope}
        rows.append(" ".join(f"{time:.6e} {values.get(name, 0.0):.6e}" for name in LO_VECTORS))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def project(tmp_path):
    root, build = tmp_path / "root", tmp_path / "root" / "build"
    for folder in ("signoff", "spice", "doc", "benches"):
        (root / folder).mkdir(parents=True)
    (root / "signoff" / "warpi.limits.toml").write_text(LIMITS)
    (root / "signoff" / "warpi.toml").write_text(MACRO_CONFIG)
    (root / "model").mkdir()
    (root / "model" / "warpi_model.toml").write_text(MACRO_CONFIG.replace('command = "python3 -m warpi.model"', 'command = "python3 -m warpi.model"\ncell = ["warpi_core", "warpi_bank"]'))
    (root / "signoff" / "pending").write_text("warpi:spec:range_drift   the loop's start still rings\nmodel   the model is not built\n")
    (root / "benches" / "range.sp").write_text("* range\nxmacro c_p c_n warpi_core\nxbank c_p c_n warpi_bank\nxbias vtail warpi_bias\n")
    (root / "spice" / "warpi.spice").write_text("* top\n.subckt warpi vdd vss iref en code4 code3 code2 code1 code0 lo_p lo_n div_p div_n\n.ends\n")
    (root / "doc" / "design_notes.rst").write_text("Notes\n=====\n\nCrossings\n=========\n\nMismatch\n========\n\nA supply ramp with en tied high\n-------------------------------\n\nReal-number model\n=================\n")
    report = {"verdict": "OPEN", "figures": {}, "checks": {"spec": {"status": "open", "items": [
        {"name": "range_drift", "status": "fail", "text": "6.07 MHz (at most 5)", "pending": "the loop's start still rings"},
        {"name": "model_agreement", "status": "fail", "text": "there is no [[bench]] named model yet"}]}}}
    spec = write_run(build, "warpi", MACRO_VALUES, MACRO_TABLE, report)

    for cell in datasheet.CELL_CONFIGS:
        (root / "signoff" / f"{cell}.toml").write_text(CELL_CONFIG.format(cell=cell))
        (root / "benches" / f"own_{cell}.sp").write_text(f"* own\nxdut a b {cell}\n")
        (root / "doc" / f"{cell}.png").write_bytes(b"png")
        cell_report = {"verdict": "PASS", "figures": {f"{cell}.area_um2": 650.0}, "checks": {
            "drc": {"status": "pass", "items": [{"name": cell, "status": "pass", "text": "no violation"}]},
            "lvs": {"status": "pass", "items": [{"name": cell, "status": "pass", "text": "match"}]},
            "spec": {"status": "pass", "items": [{"name": f"{cell}_row", "status": "pass", "text": "0.5"}]}}}
        write_run(build, cell, [(f"{cell}_row", CORNER, "0.5", "ratio")], [(f"the {cell} row", "at most 1", "0.5", "ratio", CORNER, "0.5", "0.5", "met on the schematic")], cell_report)

    for bench, log, text in (("trim", "command.log", "error_mhz = 105.07\ncode = 12\nfirst_step_code = 12\nf_start_ghz = 59.035\nf_final_ghz = 60.1051\ndrift_mhz = 5.3\n"),
                             ("phase_noise", "command.log", "f0_ghz = 59.03\nnoise_density_pa = 47.3\nisf_rms_rad_per_fc = 0.0095\npn_1mhz_dbc = -85.9\n")):
        (spec / bench / CORNER).mkdir(parents=True)
        (spec / bench / CORNER / log).write_text(text)
    model = build / f"model.{CORNER}" / "spec" / "model" / CORNER
    model.mkdir(parents=True)
    (model / "command.log").write_text("max_error_pct = 0.12\n")
    (spec / "phase_noise" / CORNER / "pn_isf.csv").write_text("phase_index,phase_rad,step_rad,isf_rad_per_c\n" + "".join(
        f"{k},{2 * math.pi * k / 16},{1e-3 * math.sin(2 * math.pi * k / 16)},{5e11 * math.sin(2 * math.pi * k / 16)}\n" for k in range(16)))
    (model / "model_codes.csv").write_text("code,f_tran_hz,f_ss_hz,f_model_hz,vtail,c1_f,c2_f,cin_f\n" + "".join(
        f"{code},{64e9 - 260e6 * code},{64.5e9 - 260e6 * code},{64e9 - 250e6 * code},0.45,6e-14,{8e-14 + 3e-15 * code},2.5e-14\n" for code in range(32)))
    (spec / "lo" / f"{CORNER}_code_0").mkdir(parents=True)
    (spec / "lo" / f"{CORNER}_code_0" / "post.log").write_text("t90_ns = 1.09\npower_mw = 24.2\ntail_ma = 2.79\n")
    lo_wave(spec / "lo" / f"{CORNER}_code_0" / "lo_wave.data")
    return root, build


def run(root, build, *extra):
    return datasheet.main(["--root", str(root), "--build", str(build), "--out", str(root / "doc" / "datasheet.md"), "--figures", str(root / "doc" / "datasheet"), *extra])


def test_datasheet_holds_every_row(project):
    root, build = project
    assert run(root, build) == 0
    text = (root / "doc" / "datasheet.md").read_text()
    assert text.startswith("Generated by `make datasheet`")
    results = text.split("## Results", 1)[1].split("\n\n")[2]
    for name in ("range_top", "trim_error", "phase_noise", "startup", "model_agreement", "range_drift (own row)"):
        assert f"| {name} |" in results
    for cell in datasheet.CELL_CONFIGS:
        assert f"| {cell}_row |" in text
    assert "| range_drift (own row) | at most 5 | 6.07 |" in results
    assert "missed, pending" in results
    assert "on the schematic" not in results
    assert f"| {CORNER} | 260 | 250 | -3.85 |" in text
    for picture in ("frequency_code.png", "isf.png", "startup.png"):
        size = (root / "doc" / "datasheet" / picture).stat().st_size
        assert 0 < size < 100_000


def test_missing_report_is_named(project, capsys):
    root, build = project
    (build / "signoff" / "warpi_bank" / "report.json").unlink()
    assert run(root, build) == 1
    assert "warpi_bank/report.json: missing" in capsys.readouterr().err
    assert not (root / "doc" / "datasheet.md").exists()


def test_a_corner_without_a_model_run_is_named(project):
    # the model bench runs by make model outside the sign-off run, so a missing run is stated
    root, build = project
    (build / f"model.{CORNER}" / "spec" / "model" / CORNER / "model_codes.csv").unlink()
    assert run(root, build) == 0
    text = (root / "doc" / "datasheet.md").read_text()
    assert "`make model` was not run in this build, at any corner" in text
    assert "max_error_pct" not in text.split("## Model", 1)[1].split("\n## ", 1)[0]


def test_garbled_values_fail(project, capsys):
    root, build = project
    values = build / "signoff" / "warpi" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("63.7", "63.7 GHz"))
    assert run(root, build) == 1
    error = capsys.readouterr().err
    assert "values.csv: line 2" in error and "not a number" in error


def test_labels_follow_the_layouts(project):
    root, _ = project
    core = datasheet.Config(root, "signoff/warpi_core.toml")
    assert core.label("own") == "extracted"
    macro = datasheet.Config(root, "signoff/warpi.toml")
    assert macro.label("range") == "extracted core and bank, schematic bias"
    assert macro.label("model") == "model"
    (root / "signoff" / "warpi.toml").write_text(MACRO_CONFIG.replace('layout = "build/layout/warpi_core.gds"', 'parasitics = "c"').replace('layout = "build/layout/warpi_bank.gds"', 'parasitics = "c"'))
    assert datasheet.Config(root, "signoff/warpi.toml").label("range") == "schematic"
