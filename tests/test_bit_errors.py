import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "bit_errors.py"
CASES = ROOT / "tests" / "cases"

# the cases hold 16 bits at 25 Mb/s from 100 ns after two low prefix bits, RO 0 V / 1.8 V
PATTERN = ["--rate-mbps", "25", "--bits", "16", "--start-ns", "100",
           "--prefix-bits", "2", "--prefix-level", "-1", "--threshold", "0.9"]


def run(name, *extra, pattern=PATTERN):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), *pattern, *extra],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def test_clean_waveform():
    assert figures(run("bit_errors_clean.txt")) == {"bit_errors": 0, "bits_checked": 16}


def test_single_flipped_bit():
    assert figures(run("bit_errors_flipped.txt")) == {"bit_errors": 1, "bits_checked": 16}


def test_inverted_output():
    assert figures(run("bit_errors_inverted.txt")) == {"bit_errors": 16, "bits_checked": 16}


def test_half_bit_late_output():
    # 32 ns of delay puts every bit change after the 30 ns sample: 4 changes in the first 16 bits
    assert figures(run("bit_errors_late.txt"))["bit_errors"] == 4


def test_sample_point_matters():
    # the clean case has 12 ns of delay, so a sample at a quarter bit sees the bit before
    assert figures(run("bit_errors_clean.txt", "--sample-fraction", "0.25"))["bit_errors"] == 4


@pytest.mark.parametrize("name", ["bit_errors_short.txt", "bit_errors_garbled.txt",
                                  "bit_errors_nan.txt", "absent.txt"])
def test_bad_input_fails(name):
    result = run(name)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "bit_errors =" not in result.stdout


def test_no_bits_fails():
    pattern = [option if option != "16" else "0" for option in PATTERN]
    result = run("bit_errors_clean.txt", pattern=pattern)
    assert result.returncode != 0
    assert "bit_errors =" not in result.stdout
