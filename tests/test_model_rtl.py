import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases" / "model"
GOOD = (CASES / "good.txt").read_text()


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH, and the model's tests need Icarus Verilog 13")
    version = re.search(r"version (\d+)", run(["iverilog", "-V"], ROOT).stdout)
    if not version or int(version.group(1)) < 13:
        pytest.fail(f"{shutil.which('iverilog')} is not Icarus Verilog 13 or later, which the model needs")
    folder = tmp_path_factory.mktemp("model_rtl")
    compiles = {
        "warpi_model_tb": [
            f'-Pwarpi_model_tb.GOOD="{CASES / "good.txt"}"',
            f'-Pwarpi_model_tb.SCALED="{CASES / "large_signal.txt"}"',
            str(RTL / "warpi_model.sv"), str(RTL / "warpi_model_tb.sv"),
        ],
        "warpi_model_sweep": [str(RTL / "warpi_model.sv"), str(RTL / "warpi_model_sweep.sv")],
    }
    for name, arguments in compiles.items():
        result = run(["iverilog", "-g2012", "-o", name, *arguments], folder)
        assert result.returncode == 0, f"iverilog failed on {name}:\n{result.stdout}{result.stderr}"
    return folder


def sweep(build, *arguments):
    return run(["vvp", "-n", "warpi_model_sweep", *arguments], build)


def table(output):
    return [(int(code), float(value))
            for code, value in re.findall(r"^code (\d+) f_hz (\S+)$", output, re.MULTILINE)]


def f_quadratic(l1, l2, k, c1, c2, cin):
    # lower root in w^2 by the textbook quadratic formula, a third way to equation 5
    l1, l2 = (1 + k) * l1, (1 + k) * l2
    quartic = l1 * l2 * (c1 * c2 + c1 * cin + c2 * cin)
    quadratic = c1 * l1 + c1 * l2 + c2 * l1 + cin * l2
    w2 = (quadratic - math.sqrt(quadratic**2 - 4 * quartic)) / (2 * quartic)
    return math.sqrt(w2) / (2 * math.pi)


def test_testbench_passes(build):
    result = run(["vvp", "-n", "warpi_model_tb"], build)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0 and lines[-1] == "PASS warpi_model_tb", result.stdout + result.stderr


def test_sweep_of_the_good_case(build):
    result = sweep(build, f"+params={CASES / 'good.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "done"
    rows = table(result.stdout)
    assert [code for code, _ in rows] == list(range(32))
    frequencies = [value for _, value in rows]
    assert all(lower < higher for higher, lower in zip(frequencies, frequencies[1:]))
    # code 0 of the good case: 30 pH, 6 pH, k 0.85, 20 fF, 85 fF and 25 fF
    expected = f_quadratic(30e-12, 6e-12, 0.85, 20e-15, 85e-15, 25e-15)
    assert frequencies[0] == pytest.approx(expected, rel=1e-8)
    assert frequencies[0] == pytest.approx(65.6715086e9, rel=1e-8)


@pytest.mark.parametrize("name, message", [
    ("nowhere.txt", r"nowhere\.txt: cannot open"),
    ("garbled.txt", r"garbled\.txt line 22: code 12 c2_f value '1O3\.0e-15' is not a number"),
    ("missing_code.txt", r"missing_code\.txt line 17: code 7 missing, found code 8"),
    ("wrong_header.txt", r"wrong_header\.txt line 3: expected the header 'warpi_model 1', found 'warpi_model 2'"),
])
def test_bad_case_files_are_refused(build, name, message):
    result = sweep(build, f"+params={CASES / name}")
    assert result.returncode != 0
    assert re.search(r"^error: \S*" + message, result.stdout, re.MULTILINE), result.stdout
    assert not table(result.stdout) and "done" not in result.stdout


def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    lines[index:index + 1] = new
    return "\n".join(lines) + "\n"


EDITS = {
    "repeated_code": (replace_line(GOOD, "code 5 ", ["code 4 c1_f 2e-14 c2_f 9.1e-14 cin_f 2.5e-14"]),
                      r"line 15: code 4 repeated or out of order, expected code 5"),
    "no_end": (GOOD.replace("end\n", ""), r"line 41: file ends without 'end'"),
    "cut_short": (GOOD.split("code 20 ")[0], r"line 29: file ends before code 31"),
    "out_of_order": (replace_line(GOOD, "l1_h", []) .replace("k 0.85\n", "k 0.85\nl1_h 3.0e-11\n"),
                     r"line 6: expected 'l1_h', found 'l2_h 6.0e-12'"),
    "negative_k": (GOOD.replace("k 0.85", "k -0.85"), r"line 8: k must be positive, found -0.85"),
    "zero_capacitance": (replace_line(GOOD, "code 3 ", ["code 3 c1_f 0 c2_f 8.95e-14 cin_f 2.53e-14"]),
                         r"line 13: code 3 c1_f must be positive, found 0"),
    "late_comment": (GOOD.replace("k 0.85\n", "k 0.85\n# refit\n"), r"line 9: comment after the first item"),
    "extra_field": (replace_line(GOOD, "code 9 ", ["code 9 c1_f 2e-14 c2_f 9.85e-14 cin_f 2.59e-14 fF"]),
                    r"line 19: code 9 must read 'code 9 c1_f X c2_f X cin_f X'"),
    "text_after_end": (GOOD + "code 32 c1_f 2e-14 c2_f 1.3e-13 cin_f 2.8e-14\n", r"line 43: text after 'end'"),
    "trailing_garbage": (GOOD.replace("l2_h 6.0e-12", "l2_h 6.0e-12pH"), r"line 7: l2_h value '6.0e-12pH' is not a number"),
}


@pytest.mark.parametrize("name", EDITS)
def test_edited_files_are_refused(build, tmp_path, name):
    text, message = EDITS[name]
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    result = sweep(build, f"+params={path}")
    assert result.returncode != 0
    assert re.search(r"^error: \S*" + re.escape(path.name) + " " + message, result.stdout, re.MULTILINE), result.stdout
    assert not table(result.stdout)


def test_sweep_without_a_file_is_refused(build):
    result = sweep(build)
    assert result.returncode != 0
    assert "error: no parameter file" in result.stdout
