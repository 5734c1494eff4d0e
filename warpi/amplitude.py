"""The lo bench's core figures at several codes and corners, as an RST table for the design notes.

Run as `python3 -m warpi.amplitude FOLDER`, where FOLDER holds one `signoff sim ... lo --out`
folder per corner and code, named CORNER.CODE (make amplitude)."""

import re
import sys
from pathlib import Path

COLUMNS = (
    ("collector_p_mv", "c_p (mV)", "{:.0f}"),
    ("collector_n_mv", "c_n (mV)", "{:.0f}"),
    ("emitter_dc_v", "emitter (V)", "{:.3f}"),
    ("tail_ma", "tail (mA)", "{:.2f}"),
    ("vtail_v", "vtail (V)", "{:.3f}"),
    ("buffer_transfer", "buffer transfer", "{:.2f}"),
    ("swing_mv", "LO swing (mV)", "{:.0f}"),
    ("t90_ns", "t90 (ns)", "{:.2f}"),
    ("vce_peak_v", "peak Vce (V)", "{:.3f}"),
)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class TableError(ValueError):
    pass


def figures_of(run):
    """The figures that the lo post printed in one run folder."""
    logs = sorted(Path(run).glob("spec/lo/*/post.log"))
    if len(logs) != 1:
        raise TableError(f"{run}: expected one lo post.log, found {len(logs)}")
    found = {name: float(value) for name, value in FIGURE.findall(logs[0].read_text())}
    missing = [name for name, _, _ in COLUMNS if name not in found]
    if missing:
        raise TableError(f"{logs[0]}: no {', '.join(missing)}")
    return found


def table(folder):
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise TableError(f"{folder}: no run folders")
    rows = []
    for run in runs:
        corner, _, code = run.name.rpartition(".")
        if not corner or not code.isdigit():
            raise TableError(f"{run}: folder name is not CORNER.CODE")
        found = figures_of(run)
        rows.append((corner, int(code), [form.format(found[name]) for name, _, form in COLUMNS]))
    rows.sort(key=lambda row: (row[0], row[1]))
    header = ["corner", "code"] + [title for _, title, _ in COLUMNS]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + [[corner, str(code)] + values for corner, code, values in rows]:
        lines.append("   * - " + cells[0])
        lines += ["     - " + cell for cell in cells[1:]]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m warpi.amplitude FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except (TableError, OSError) as error:
        print(f"error: amplitude: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
