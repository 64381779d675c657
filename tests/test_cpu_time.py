"""CPU time read from an ngspice log."""

import subprocess
import sys
from pathlib import Path

import pytest

from gavot import cpu_time

LOG = """step: transient
No. of Data Rows : 1000
Total analysis time (seconds) = {seconds}
on_bias_on_cycles = 2.5
"""


def test_minutes_from_the_rusage_line():
    assert cpu_time.cpu_minutes(LOG.format(seconds="90")) == pytest.approx(1.5)
    assert cpu_time.cpu_minutes(LOG.format(seconds="1.2e3")) == pytest.approx(20.0)


@pytest.mark.parametrize("text, message", [
    ("step: transient\n", "found 0"),
    (LOG.format(seconds="90") + LOG.format(seconds="30"), "found 2"),
    (LOG.format(seconds="nan%"), "unreadable"),
    (LOG.format(seconds="0"), "0.0 s"),
])
def test_a_missing_or_garbled_line_fails(text, message):
    with pytest.raises(cpu_time.LogError, match=message):
        cpu_time.cpu_minutes(text)


def test_command_reads_run_log(tmp_path):
    print("running python3 -m gavot.cpu_time on a written log")
    root = Path(__file__).resolve().parent.parent
    (tmp_path / "run.log").write_text(LOG.format(seconds="300"))
    result = subprocess.run([sys.executable, "-m", "gavot.cpu_time", str(tmp_path)], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout == "cpu_minutes = 5\n"
    (tmp_path / "run.log").write_text("no timing here\n")
    result = subprocess.run([sys.executable, "-m", "gavot.cpu_time", str(tmp_path)], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode != 0
