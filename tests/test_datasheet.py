import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_summary_known_answer():
    values = datasheet.read_values(CASES / "values_small.csv")
    low, typical, high, unit = datasheet.summary(values, "delay")
    assert (low, high, unit) == (7.3, 12.4, "ns")
    assert typical == pytest.approx(8.5)


def test_summary_in_either_order():
    values = datasheet.read_values(CASES / "values_small.csv")
    assert datasheet.summary(values[::-1], "delay") == datasheet.summary(values, "delay")


def test_summary_leaves_out_samples_and_needs_the_row():
    values = datasheet.read_values(CASES / "values_small.csv")
    with pytest.raises(DatasheetError):
        datasheet.summary(values, "threshold_rising")
    with pytest.raises(DatasheetError):
        datasheet.summary(values, "threshold_rising_mismatch")


def test_offsets_known_answer():
    values = datasheet.read_values(CASES / "values_small.csv")
    samples = datasheet.offsets(values)
    assert sorted(samples.values()) == [-5.0, 15.0]


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_no_unit.csv", "absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / name)


def test_unpaired_samples_fail():
    with pytest.raises(DatasheetError):
        datasheet.offsets(datasheet.read_values(CASES / "values_unpaired.csv"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.main(["--run", str(tmp_path), "--label", "none", "--plots", str(tmp_path / "p"),
                        "--table", str(tmp_path / "t.rst")])
