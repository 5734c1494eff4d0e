"""Decks for the command benches, run through ngspice in the sign-off run folder."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"

# lines of an ngspice log that make its results worthless
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


# what `rusage time` prints; a reset starts the count again, so a deck may print it more than once
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff (signoff sim signoff/warpi.toml BENCH)")
    return value


def fixture_deck(title, code, body):
    """A deck of the whole macro with the bench loads, at one trim code."""
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param code={int(code)}",
        FIXTURE.read_text(),
        body,
        ".end",
        "",
    ])


def run(name, deck):
    """Write the deck into the run folder, run it, and return the folder. A failed run raises."""
    folder = Path(setting("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = FAILED.search(log)
    if done.returncode or problem:
        cause = problem.group(0).strip() if problem else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {name}: {cause}; see {folder / (name + '.log')}")
    return folder


def analysis_seconds(log):
    """ngspice's analysis time in a run's log, added up over every `rusage time` in it."""
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise SimulationError("the log holds no analysis time: the deck must end with `rusage time`")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise SimulationError(f"unreadable analysis time in the log: {found}") from None


def children_cpu_seconds():
    """User and system CPU time of every ngspice run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
