import pytest

from warpi import ngspice
from warpi.ngspice import SimulationError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Total analysis time (seconds) = 0.5
No. of Data Rows : 100125
Total analysis time (seconds) = 12.25
"""


def test_analysis_time_adds_up_every_rusage():
    assert ngspice.analysis_seconds(LOG) == pytest.approx(12.75)


def test_a_log_without_analysis_time_fails():
    with pytest.raises(SimulationError, match="no analysis time"):
        ngspice.analysis_seconds("Doing analysis at TEMP = 27.000000\n")


def test_a_garbled_analysis_time_fails():
    with pytest.raises(SimulationError, match="unreadable analysis time"):
        ngspice.analysis_seconds("Total analysis time (seconds) = 1.2.3\n")


def test_children_cpu_time_counts_a_finished_child():
    import subprocess
    import sys

    before = ngspice.children_cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert ngspice.children_cpu_seconds() > before
