import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "hysteresis_drift.py"
CASES = ROOT / "tests" / "cases"


def run(name):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)],
                          capture_output=True, text=True)


def drift(name):
    result = run(name)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "hysteresis_drift_pct"
    return float(value)


def test_worst_at_cold():
    # 40 mV at -40 C against 48 mV at 27 C
    assert drift("drift_cold_worst.txt") == pytest.approx(16.6667, abs=1e-3)


def test_worst_at_hot():
    # 54 mV at 105 C against 48 mV, listed hot first
    assert drift("drift_hot_worst.txt") == pytest.approx(12.5, abs=1e-3)


@pytest.mark.parametrize("name", ["drift_no_27.txt", "drift_garbled.txt", "drift_two_temps.txt",
                                  "drift_zero_27.txt", "absent.txt"])
def test_bad_input_fails(name):
    result = run(name)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "hysteresis_drift_pct" not in result.stdout
