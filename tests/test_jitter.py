import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import jitter  # noqa: E402
from jitter import JitterError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "jitter"
BIT = 40e-9


def square(delays, levels=(1, -1, 1, -1, 1, -1), invert=False):
    """A bus toggling each bit from 100 ns and an RO edge after each bus edge."""
    time = np.arange(0, 100e-9 + (len(levels) + 1) * BIT, 0.05e-9)
    bus = np.full_like(time, -0.3)
    ro = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = 100e-9 + index * BIT
        bus[time >= start] = 0.3 * level
        ro[time >= start + delays[index % len(delays)]] = 1.8 if (level > 0) != invert else 0.0
    return time, bus, ro


def write(tmp_path, time, bus, ro):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, bus, time, ro]))
    return path


def test_known_answer(tmp_path):
    path = write(tmp_path, *square([10e-9, 10.5e-9]))
    delays, directions = jitter.edge_delays(*jitter.read_wave(path), 1.8, 50e-9)
    assert delays.size == 6
    assert (delays.max() - delays.min()) * 1e9 == pytest.approx(0.5, abs=0.06)
    assert list(directions) == [1, -1, 1, -1, 1, -1]


def test_spread_in_either_order(tmp_path):
    first = jitter.edge_delays(*square([10e-9, 12e-9]), 1.8, 50e-9)[0]
    second = jitter.edge_delays(*square([12e-9, 10e-9]), 1.8, 50e-9)[0]
    assert np.ptp(first) == pytest.approx(np.ptp(second), abs=1e-12)
    assert np.ptp(first) * 1e9 == pytest.approx(2.0, abs=0.06)


def test_inverted_output_fails():
    with pytest.raises(JitterError):
        jitter.edge_delays(*square([10e-9], invert=True), 1.8, 50e-9)


def test_late_edge_counts_as_missing():
    with pytest.raises(JitterError):
        jitter.edge_delays(*square([10e-9, 45e-9]), 1.8, 50e-9)


def test_extra_edge_fails():
    time, bus, ro = square([10e-9])
    ro[(time > 125e-9) & (time < 126e-9)] = 0.0
    with pytest.raises(JitterError):
        jitter.edge_delays(time, bus, ro, 1.8, 50e-9)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_wave(tmp_path / "absent.txt")
    with pytest.raises(JitterError):
        jitter.read_wave(CASES / "garbled.txt")


def test_command_prints_ddj(tmp_path, capsys):
    path = write(tmp_path, *square([10e-9, 10.5e-9]))
    assert jitter.main([str(path), "--vccd", "1.8", "--start-ns", "50"]) == 0
    assert "ddj_ns = 0.5" in capsys.readouterr().out
