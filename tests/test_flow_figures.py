import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"


def run(route, *timing):
    return subprocess.run([sys.executable, str(SCRIPT), "--route", str(CASES / route),
                           "--timing", *(str(CASES / name) for name in timing)],
                          capture_output=True, text=True)


def figures(route, *timing):
    result = run(route, *timing)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values) == ["route_violations", "setup_slack_ns", "hold_slack_ns"]
    return {name: float(value) for name, value in values.items()}


def test_known_answer():
    values = figures("route_three.json", "slow.txt", "fast.txt")
    assert values["route_violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(8.9135, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1546, abs=1e-4)


def test_final_count_not_first_iteration():
    assert figures("route_clean.json", "slow.txt", "fast.txt")["route_violations"] == 0


@pytest.mark.parametrize("order", [("slow.txt", "fast.txt"), ("fast.txt", "slow.txt")])
def test_setup_slow_hold_fast(order):
    values = figures("route_clean.json", *order)
    assert values["setup_slack_ns"] == pytest.approx(8.9135, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1546, abs=1e-4)


@pytest.mark.parametrize("order", [("slow_hold_worst.txt", "fast_setup_worst.txt"),
                                   ("fast_setup_worst.txt", "slow_hold_worst.txt")])
def test_setup_fast_hold_slow(order):
    # a negative hold slack keeps its sign
    values = figures("route_clean.json", *order)
    assert values["setup_slack_ns"] == pytest.approx(3.25, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(-0.08, abs=1e-4)


@pytest.mark.parametrize("route, timing", [
    ("absent.json", ("slow.txt", "fast.txt")),
    ("route_no_count.json", ("slow.txt", "fast.txt")),
    ("route_truncated.json", ("slow.txt", "fast.txt")),
    ("route_text_count.json", ("slow.txt", "fast.txt")),
    ("route_clean.json", ("slow.txt", "absent.txt")),
    ("route_clean.json", ("slow.txt",)),
    ("route_clean.json", ("slow.txt", "slow_hold_worst.txt")),
    ("route_clean.json", ("slow.txt", "fast_garbled.txt")),
    ("route_clean.json", ("slow.txt", "fast_bare_line.txt")),
    ("route_clean.json", ("slow.txt", "fast_no_hold.txt")),
    ("route_clean.json", ("slow.txt", "fast_untimed.txt")),
    ("route_clean.json", ("slow.txt", "fast.txt", "typical.txt")),
])
def test_bad_input_fails(route, timing):
    result = run(route, *timing)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""
