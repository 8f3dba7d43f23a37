import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"

sys.path.insert(0, str(SCRIPT.parent))
import figures  # noqa: E402


def run(*names):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *(str(CASES / name) for name in names)], capture_output=True, text=True
    )


@pytest.mark.parametrize("order", [("flow_timing_slow.txt", "flow_timing_fast.txt"),
                                   ("flow_timing_fast.txt", "flow_timing_slow.txt")])
def test_worst_corner_in_both_orders(order):
    found = figures.figures(CASES / "flow_route.json", [CASES / name for name in order])
    assert found["setup_slack_ns"] == pytest.approx(2.1)
    assert found["hold_slack_ns"] == pytest.approx(-0.042)


def test_violations_add_last_antenna_count():
    assert figures.read_violations(CASES / "flow_route.json") == 5


def test_printed_figures():
    result = run("flow_route.json", "flow_timing_slow.txt", "flow_timing_fast.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 2.1000", "hold_slack_ns = -0.0420", "violations = 5"]


@pytest.mark.parametrize("names", [
    ("flow_route.json", "flow_timing_slow.txt", "flow_timing_missing.txt"),
    ("flow_route.json", "flow_timing_garbled.txt", "flow_timing_fast.txt"),
    ("flow_route.json", "flow_timing_no_hold.txt", "flow_timing_fast.txt"),
    ("flow_route_garbled.json", "flow_timing_slow.txt", "flow_timing_fast.txt"),
    ("flow_route_no_antenna.json", "flow_timing_slow.txt", "flow_timing_fast.txt"),
    ("flow_route_missing.json", "flow_timing_slow.txt", "flow_timing_fast.txt"),
])
def test_missing_or_garbled_input_fails(names):
    result = run(*names)
    assert result.returncode != 0
    assert result.stdout == ""
