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


def test_mode_table_takes_the_worst_of_each_corner():
    values = datasheet.read_values(CASES / "values_modes.csv")
    text = datasheet.mode_table(values, "failsafe", "test run")
    lines = text.splitlines()
    rising = lines[lines.index("   * - Rising threshold") + 1:lines.index("   * - Rising threshold") + 8]
    assert rising[0] == "     - -84"
    assert rising[1] == "     - -80"
    assert rising[2] == "     - -70"
    assert rising[3] == "     - -95"
    assert rising[4] == "     - -110 to -60"
    falling = lines[lines.index("   * - Falling threshold") + 1]
    assert falling == "     - -140"


def test_mode_table_in_either_order():
    values = datasheet.read_values(CASES / "values_modes.csv")
    assert datasheet.mode_table(values[::-1], "failsafe", "x") == datasheet.mode_table(values, "failsafe", "x")


def test_mode_table_needs_every_row():
    values = datasheet.read_values(CASES / "values_modes.csv")
    with pytest.raises(DatasheetError):
        datasheet.mode_table(values, "iso11898", "x")
    with pytest.raises(DatasheetError):
        datasheet.mode_table([v for v in values if v[0] != "failsafe_hysteresis"], "failsafe", "x")


def test_delay_curve_takes_the_slower_common_mode():
    values = datasheet.read_values(CASES / "values_amplitude.csv")
    with pytest.raises(DatasheetError):
        datasheet.delay_curve(values)
    complete = values + [("delay", f"{corner} amplitude={a:g} rate_mbps=25 vcm=-2", 5.0, "ns")
                         for corner in ("ss_cold", "ss_hot", "ff_hot") for a in datasheet.AMPLITUDES]
    curve = datasheet.delay_curve(complete)
    assert curve["tt"][0] == (0.2, 11.0)
    assert curve["tt"][1] == (0.3, 9.0)
    assert curve["tt"][-1] == (1.5, 7.2)
    assert datasheet.delay_curve(complete[::-1]) == curve
