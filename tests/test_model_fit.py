import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_fit"


def one_pole(frequency, gain, tau):
    return gain / (1 + 2j * math.pi * frequency * tau)


# small-signal pole

def test_pole_known_answer():
    frequency = np.logspace(4, 10, 241)
    gain, tau = model_fit.fit_pole(frequency, one_pole(frequency, 12.0, 3e-9))
    assert gain == pytest.approx(12.0, rel=1e-3)
    assert tau == pytest.approx(3e-9, rel=1e-3)


def test_pole_two_poles_gives_their_sum():
    frequency = np.logspace(4, 10, 241)
    response = one_pole(frequency, 5.0, 4e-9) * one_pole(frequency, 1.0, 1e-9)
    assert model_fit.fit_pole(frequency, response)[1] == pytest.approx(5e-9, rel=0.05)


def test_pole_keeps_an_inverting_gain_negative():
    frequency = np.logspace(4, 10, 241)
    assert model_fit.fit_pole(frequency, one_pole(frequency, -3.0, 1e-9))[0] == pytest.approx(-3.0)


def test_pole_outside_passband_fails():
    frequency = np.logspace(8, 10, 41)
    with pytest.raises(FitError):
        model_fit.fit_pole(frequency, one_pole(frequency, 12.0, 3e-9))


# crossings and slewing poles

def test_crossings_by_edge():
    time = np.linspace(0, 4e-9, 401)
    triangle = 1 - abs(time - 2e-9) / 1e-9
    assert model_fit.crossings(time, triangle, 0.5, 1) == pytest.approx([1.5e-9])
    assert model_fit.crossings(time, triangle, 0.5, -1) == pytest.approx([2.5e-9])


def test_pole_response_known_answer():
    time = np.linspace(0, 10e-9, 2001)
    target = np.where(time < 1e-9, 0.0, 1.0)
    output = model_fit.pole_response(time, target, 2e-9)
    assert np.interp(3e-9, time, output) == pytest.approx(1 - math.exp(-1), rel=5e-3)


def step_pair():
    """A +/-1 target switching at 10 and 50 ns with 0.1 ns edges."""
    time = np.linspace(0, 90e-9, 9001)
    target = np.interp(time, [0, 10e-9, 10.1e-9, 50e-9, 50.1e-9, 90e-9], [-1, -1, 1, 1, -1, -1])
    return time, target


def test_slewing_pole_known_answer():
    time, target = step_pair()
    reference = (10.05e-9 + 1.3e-9 * math.log(2), 50.05e-9 + 1.3e-9 * math.log(2))
    assert model_fit.fit_slewing_pole(time, target, reference) == pytest.approx(1.3e-9, rel=0.02)


def test_slewing_pole_averages_unequal_edges_in_either_order():
    time, target = step_pair()
    late = (10.05e-9 + 1.0e-9, 50.05e-9 + 2.0e-9)
    swapped = (10.05e-9 + 2.0e-9, 50.05e-9 + 1.0e-9)
    first = model_fit.fit_slewing_pole(time, target, late)
    assert model_fit.fit_slewing_pole(time, target, swapped) == pytest.approx(first, rel=1e-3)
    assert first == pytest.approx(1.5e-9 / math.log(2), rel=0.02)


def test_slewing_pole_before_its_input_fails():
    time, target = step_pair()
    with pytest.raises(FitError):
        model_fit.fit_slewing_pole(time, target, (9e-9, 49e-9))


# output edge

def ramps(rise, fall):
    """0 to 1 and back with straight edges of the given 0-100% times, at 10 and 50 ns."""
    time = np.linspace(0, 90e-9, 90001)
    value = np.interp(time, [0, 10e-9, 10e-9 + rise, 50e-9, 50e-9 + fall, 90e-9], [0, 0, 1, 1, 0, 0])
    return time, value


def test_edge_time_known_answer():
    time, value = ramps(1e-9, 1e-9)
    assert model_fit.edge_time(time, value, 0.0, 1.0) == pytest.approx(0.8e-9, rel=0.01)
    assert model_fit.edge_time(time, 1.8 * value, 0.0, 1.8) == pytest.approx(0.8e-9, rel=0.01)


def test_edge_time_averages_unequal_edges_in_either_order():
    time, value = ramps(1e-9, 3e-9)
    swapped = ramps(3e-9, 1e-9)[1]
    assert model_fit.edge_time(time, value, 0.0, 1.0) == pytest.approx(1.6e-9, rel=0.01)
    assert model_fit.edge_time(time, swapped, 0.0, 1.0) == pytest.approx(1.6e-9, rel=0.01)


def test_edge_time_without_a_full_edge_fails():
    time, value = ramps(1e-9, 1e-9)
    with pytest.raises(FitError):
        model_fit.edge_time(time, 0.5 * value, 0.0, 1.0)
    with pytest.raises(FitError):
        model_fit.edge_time(time, value, 1.0, 0.0)


def test_output_gain_reproduces_the_edge():
    time, target = step_pair()
    shifter = model_fit.pole_response(time, target, 1.3e-9)
    for reference in (0.2e-9, 0.4e-9):
        gain = model_fit.fit_output_gain(time, shifter, reference)
        edge = model_fit.edge_time(time, 0.5 + 0.5 * np.tanh(gain * shifter), 0.0, 1.0)
        assert edge == pytest.approx(reference, rel=0.01)
    # half the edge takes about twice the gain
    ratio = model_fit.fit_output_gain(time, shifter, 0.2e-9) / model_fit.fit_output_gain(time, shifter, 0.4e-9)
    assert ratio == pytest.approx(2.0, rel=0.1)


def test_output_gain_out_of_range_fails():
    time, target = step_pair()
    shifter = model_fit.pole_response(time, target, 1.3e-9)
    with pytest.raises(FitError):
        model_fit.fit_output_gain(time, shifter, 1e-14)
    with pytest.raises(FitError):
        model_fit.fit_output_gain(time, np.abs(shifter) + 0.1, 0.2e-9)


# operating points and measures

def test_ops_known_answer():
    ops = model_fit.read_ops((CASES / "ops_tt.txt").read_text())
    assert ops["balanced"]["v(vcm)"] == pytest.approx(1.66036)
    assert ops["difference 1.5"]["stage2"] > 1.0 > -1.0 > ops["difference -1.5"]["stage2"]


@pytest.mark.parametrize("name", ["ops_missing_tag.txt", "ops_garbled.txt", "ops_missing_value.txt"])
def test_ops_bad_input_fails(name):
    with pytest.raises(FitError):
        model_fit.read_ops((CASES / name).read_text())


def test_measures_known_answer():
    values = model_fit.read_measures((CASES / "measures_good.txt").read_text(), ("tplh", "tphl"))
    assert values == {"tplh": pytest.approx(9.527648e-9), "tphl": pytest.approx(9.527714e-9)}


def test_failed_measure_fails():
    with pytest.raises(FitError):
        model_fit.read_measures((CASES / "measures_failed.txt").read_text(), ("tplh", "tphl"))


def test_repeated_measure_must_agree():
    text = (CASES / "measures_good.txt").read_text()
    assert model_fit.read_measures(text + text, ("tplh",)) == {"tplh": pytest.approx(9.527648e-9)}
    with pytest.raises(FitError):
        model_fit.read_measures(text + "tplh = 9.6e-09\n", ("tplh",))


def test_missing_measure_fails():
    with pytest.raises(FitError):
        model_fit.read_measures("tplh = 1e-9\n", ("tplh", "tphl"))


def test_columns_missing_or_garbled_fail(tmp_path):
    with pytest.raises(FitError):
        model_fit.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1 nan 1 2\n2 1 2 2\n")
    with pytest.raises(FitError):
        model_fit.read_columns(garbled, 2)
    with pytest.raises(FitError):
        model_fit.read_columns(garbled, 3)


# figures

def test_delay_error_worst_in_either_order():
    transistor = {"low": {"tplh": 10e-9, "tphl": 10e-9}, "high": {"tplh": 10e-9, "tphl": 10e-9}}
    model = {"low": {"tplh": 10.5e-9, "tphl": 10e-9}, "high": {"tplh": 10e-9, "tphl": 8.8e-9}}
    assert model_fit.delay_error(transistor, model) == pytest.approx(12.0)
    swapped = {"low": model["high"], "high": model["low"]}
    assert model_fit.delay_error(transistor, swapped) == pytest.approx(12.0)


def test_delay_error_is_relative_to_the_transistors():
    assert model_fit.delay_error({"x": {"tplh": 10e-9, "tphl": 10e-9}},
                                 {"x": {"tplh": 20e-9, "tphl": 10e-9}}) == pytest.approx(100.0)


def test_delay_error_mismatched_runs_fail():
    with pytest.raises(FitError):
        model_fit.delay_error({"x": {"tplh": 1e-9, "tphl": 1e-9}}, {"y": {"tplh": 1e-9, "tphl": 1e-9}})


def test_thresholds_known_answer():
    time = np.linspace(0, 40e-6, 40001)
    difference = np.interp(time, [0, 20e-6, 40e-6], [-0.25, 0.25, -0.25])
    ro = np.where((time > 10.4e-6) & (time < 30.5e-6), 1.8, 0.0)
    rising, falling = model_fit.thresholds(time, difference, ro, 1.8)
    assert rising == pytest.approx(0.010, abs=1e-3)
    assert falling == pytest.approx(-0.0125, abs=1e-3)


def test_thresholds_without_switching_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(FitError):
        model_fit.thresholds(time, time, np.zeros_like(time), 1.8)


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(FitError):
        model_fit.main(["--header", str(tmp_path / "absent.spice"), "--netlist", str(netlist),
                        "--dir", str(tmp_path / "run"), "--vccd", "1.8", "--vdd", "3.3"])


def test_mode_shifts_known_answer():
    transistor = {"standard": (0.024, -0.022), "failsafe": (-0.086, -0.132), "iso11898": (0.721, 0.675)}
    shifts = model_fit.mode_shifts(transistor, 3.3)
    assert shifts["failsafe"] == pytest.approx(-0.110 / 3.3)
    assert shifts["iso11898"] == pytest.approx(0.697 / 3.3)


def test_mode_shifts_refer_to_the_standard_mode():
    shifts = model_fit.mode_shifts({"standard": (0.1, 0.06), "failsafe": (0.0, -0.04)}, 2.0)
    assert shifts["failsafe"] == pytest.approx(-0.05)


def test_mode_shifts_without_the_standard_mode_fail():
    with pytest.raises(FitError):
        model_fit.mode_shifts({"failsafe": (-0.086, -0.132)}, 3.3)


def test_threshold_error_worst_in_either_order():
    transistor = {"standard": (0.024, -0.022), "failsafe": (-0.086, -0.132)}
    first = {"standard": (0.027, -0.022), "failsafe": (-0.086, -0.125)}
    second = {"standard": (0.031, -0.022), "failsafe": (-0.086, -0.129)}
    assert model_fit.threshold_error(transistor, first) == pytest.approx(0.007)
    assert model_fit.threshold_error(transistor, second) == pytest.approx(0.007)


def test_threshold_error_sees_a_swapped_edge():
    transistor = {"iso11898": (0.721, 0.675)}
    assert model_fit.threshold_error(transistor, {"iso11898": (0.675, 0.721)}) == pytest.approx(0.046)


def test_threshold_error_mismatched_modes_fail():
    with pytest.raises(FitError):
        model_fit.threshold_error({"standard": (0.02, -0.02)}, {"failsafe": (-0.09, -0.13)})
