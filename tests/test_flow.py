"""Tests of the sign-off timing reader against short OpenSTA logs"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SDC = ROOT / "flow" / "cal_sar.sdc"


def read(sdc=SDC, **logs):
    corners = [f"{corner}={path if isinstance(path, Path) else CASES / path}" for corner, path in logs.items()]
    return subprocess.run([sys.executable, str(ROOT / "flow" / "read_timing.py"), "--sdc", str(sdc), *corners],
                          capture_output=True, text=True, check=False)


def figures(done):
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def refused(done):
    return done.returncode != 0 and done.stderr.startswith("error: ") and " = " not in done.stdout


def test_clean_log_gives_its_figures():
    assert figures(read(slow="sta_good.log")) == {
        "slack_slow_ns": "0.540", "slew_violations": "0", "cap_violations": "0", "fanout_violations": "0",
        "unconstrained_endpoints": "0"}


def test_slew_violations_count_at_the_worst_corner():
    found = figures(read(slow="sta_good.log", fast="sta_slew_violation.log"))
    assert found["slew_violations"] == "3"
    assert found["cap_violations"] == found["fanout_violations"] == "0"


def test_unconstrained_ports_count_once_each():
    # valid is both an output without delay and an unconstrained endpoint
    found = figures(read(slow="sta_unconstrained.log"))
    assert found["unconstrained_endpoints"] == "2"
    assert found["slack_slow_ns"] == "0.540"


@pytest.mark.parametrize("name", ["sta_infinite_slack.log", "sta_garbled.log", "sta_empty.log"])
def test_broken_logs_fail(name):
    assert refused(read(slow=name))


def short_period(tmp_path, hold):
    """A 20 ns clock and the clean log with another worst hold slack."""
    sdc = tmp_path / "short.sdc"
    sdc.write_text("set clk_period 20.0\ncreate_clock -name clk -period $clk_period [get_ports clk]\n")
    log = tmp_path / "sta.log"
    log.write_text((CASES / "sta_good.log").read_text().replace("worst hold 0.5401547140237493", f"worst hold {hold}"))
    return sdc, log


@pytest.mark.parametrize("hold", ["inf", "-inf", "nan", "INF", "", "1e+30", "-20.1"])
def test_slack_that_is_no_path_fails(tmp_path, hold):
    sdc, log = short_period(tmp_path, hold)
    assert refused(read(sdc=sdc, slow=log))


def test_slack_within_the_period_passes(tmp_path):
    sdc, log = short_period(tmp_path, "-19.9")
    assert figures(read(sdc=sdc, slow=log))["slack_slow_ns"] == "-19.900"
