import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "logic_check.py"
CASES = ROOT / "tests" / "cases" / "logic_check"

VCCD = 1.8
HOLD_CYCLES = 4
NS = 1e-9

# a short run of the logic bench's stimulus with a hold count of 4: clock rising at 10 ns + k * 40 ns
PD = [(25, 225), (745, 759), (1265, 1305), (1425, 1465), (2705, 2745)]
RST = [(1985, 2025), (2145, 2185)]
CLOCK_OFF = [(2800, 3200), (3320, 3600)]
BITS = [480, 1000, 1720, 2440, 3680]
PATTERN = [1, 0, 1, 1, 0]
END = 4000

# bits of the clean run: 6 after each of the first four wakes, 7 after the last
CLEAN_BITS = 31


def inside(time, spans):
    return any(start <= time < stop for start, stop in spans)


def ramp(grid, changes, initial, edge=1.0):
    """Levels 0/1 from (time in ns, level) changes, with linear edges."""
    points = [(0.0, initial)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + edge, level)]
    times, levels = zip(*points)
    return np.interp(grid, times, levels)


def write_case(path, en_edge=2, hold_edge=2 + HOLD_CYCLES, swap_bus=False, ro_dip=None,
               reset_delay=0.5, pd=PD, clock_off=CLOCK_OFF):
    grid = np.arange(0, END + 0.25, 0.25)

    rises = [10 + 40 * k for k in range(END // 40) if not inside(10 + 40 * k, clock_off)]
    clock_changes = sorted([(time, 1) for time in rises] + [(time + 20, 0) for time in rises])
    clock = ramp(grid, clock_changes, 0)
    edges = [time + 0.5 for time in rises]

    def asserted(spans, time):
        return inside(time, [(start + 0.5, stop + 0.5) for start, stop in spans])

    pd_wave = ramp(grid, sorted([(start, 1) for start, _ in pd] + [(stop, 0) for _, stop in pd]), 0)
    rst_wave = ramp(grid, sorted([(start, 0) for start, _ in RST] + [(stop, 1) for _, stop in RST]), 1)

    # release edges from the stimulus itself
    boundaries = sorted({time + 0.5 for span in pd + RST for time in span})
    released = [not asserted(pd, time + 1e-3) and not asserted(RST, time + 1e-3) for time in boundaries]
    falls = [time for time, state in zip(boundaries, released) if not state]
    releases = [time for time, state in zip(boundaries, released) if state]

    outputs = {"en": [], "hold": [], "ready": []}
    for time in falls:
        for name, level in (("en", 0), ("hold", 1), ("ready", 0)):
            outputs[name].append((time + reset_delay, level))
    for release in releases:
        later = [time for time in falls if time > release]
        stop = later[0] if later else END
        clocks = [time for time in edges if release < time < stop]
        if len(clocks) >= en_edge:
            outputs["en"].append((clocks[en_edge - 1] + 0.2, 1))
        if len(clocks) >= hold_edge:
            outputs["hold"].append((clocks[hold_edge - 1] + 0.2, 0))
            outputs["ready"].append((clocks[hold_edge - 1] + 0.2, 1))
    levels = {name: ramp(grid, sorted(changes), 0, edge=0.5) for name, changes in outputs.items()}

    diff_changes = []
    for start in BITS:
        previous = 0
        for index, bit in enumerate(PATTERN + [0]):
            if bit != previous:
                diff_changes.append((start + 40 * index, bit))
            previous = bit
    diff = 0.6 * ramp(grid, diff_changes, 0, edge=2.0) - 0.3
    held = (levels["hold"] > 0.5) | (levels["en"] < 0.5)
    delayed = np.interp(grid - 10, grid, diff) > 0

    # a and b swapped at the receiver's pins, as the checker sees them
    if swap_bus:
        diff = -diff
    a = 7 + diff / 2
    b = 7 - diff / 2
    ro = VCCD * (held | delayed)
    if ro_dip is not None:
        ro[(grid >= ro_dip) & (grid < ro_dip + 2)] = 0.2

    columns = [grid * NS, VCCD * clock, VCCD * rst_wave, VCCD * pd_wave,
               VCCD * levels["en"], VCCD * levels["hold"], VCCD * levels["ready"], a, b, ro]
    header = " time v(clk) v(rst_n) v(pd) v(en) v(hold) v(ready) v(a) v(b) v(ro)"
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--vccd", str(VCCD),
                           "--hold-cycles", str(HOLD_CYCLES), *extra],
                          capture_output=True, text=True)


def outcome(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1].startswith("failures = ")
    failures = [line for line in lines if line.startswith("failed ")]
    assert int(lines[-1].split(" = ")[1]) == len(failures)
    checked = [line for line in lines if line.startswith("checked: ")]
    assert len(checked) == 1
    return failures, checked[0]


def test_clean_run(tmp_path):
    failures, checked = outcome(run(write_case(tmp_path / "clean.txt")))
    assert failures == []
    assert checked == (f"checked: 5 wakes, {CLEAN_BITS} bits; power_up 1, short_pd_pulse 1, pd_during_count 1, "
                       "rst_during_count 1, clock_stopped_before_en 1, clock_stopped_during_count 1")


def test_hold_one_edge_late(tmp_path):
    failures, _ = outcome(run(write_case(tmp_path / "late.txt", hold_edge=3 + HOLD_CYCLES)))
    # hold and ready in each of the five wakes
    assert len(failures) == 10
    assert all("on clock edge 7 after the release" in line and "not on edge 6" in line for line in failures)


def test_hold_one_edge_early(tmp_path):
    failures, _ = outcome(run(write_case(tmp_path / "early.txt", hold_edge=1 + HOLD_CYCLES)))
    assert len(failures) == 10
    assert all("on clock edge 5 after the release" in line for line in failures)


def test_count_checked_against_the_option(tmp_path):
    # the clean case read with twice the count
    failures, _ = outcome(run(write_case(tmp_path / "clean.txt"), "--hold-cycles", str(2 * HOLD_CYCLES)))
    assert len(failures) == 10
    assert all("on clock edge 6 after the release" in line and "not on edge 10" in line for line in failures)


def test_en_on_the_first_stage(tmp_path):
    failures, _ = outcome(run(write_case(tmp_path / "first_stage.txt", en_edge=1)))
    # every release sees EN one edge early, including the two that are cut short
    assert len(failures) == 7
    assert all("EN rose" in line and "on clock edge 1 after" in line for line in failures)


def test_swapped_bus(tmp_path):
    failures, checked = outcome(run(write_case(tmp_path / "swapped.txt", swap_bus=True)))
    assert len(failures) == CLEAN_BITS
    assert all(line.startswith("failed ro follows bus:") for line in failures)
    assert f"{CLEAN_BITS} bits" in checked


def test_ro_dip_while_held(tmp_path):
    failures, _ = outcome(run(write_case(tmp_path / "dip.txt", ro_dip=3000)))
    assert len(failures) == 1
    assert failures[0].startswith("failed ro held: RO fell to 0.200 V at 3.0000 us")


def test_reset_waits_for_a_clock(tmp_path):
    # outputs that follow a reset only 25 ns later, as a synchronous reset would
    failures, _ = outcome(run(write_case(tmp_path / "slow_reset.txt", reset_delay=25)))
    resets = [line for line in failures if line.startswith("failed reset:")]
    assert len(resets) >= 6
    assert "failed reset: HOLD not high (0.000 V) 5 ns after the reset at 1.9855 us" in failures
    assert any(line.startswith("failed ro held: RO fell to 0.000 V at 2.0055 us") for line in failures)


def test_missing_stopped_clock(tmp_path):
    failures, _ = outcome(run(write_case(tmp_path / "running.txt", clock_off=[])))
    assert failures == ["failed coverage: the check of the clock stopped between the release and EN did not run",
                        "failed coverage: the check of the clock stopped during the hold count did not run"]


def test_missing_short_pulse(tmp_path):
    pd = [span if span != (745, 759) else (745, 845) for span in PD]
    failures, _ = outcome(run(write_case(tmp_path / "long_pulse.txt", pd=pd)))
    assert failures == ["failed coverage: the check of the power-down pulse shorter than a clock did not run"]


@pytest.mark.parametrize("name", ["garbled.txt", "no_ro.txt", "nan.txt", "one_row.txt", "no_header.txt",
                                  "absent.txt"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "failures =" not in result.stdout


def test_release_beside_a_clock_edge(tmp_path):
    pd = [(25, 248)] + PD[1:]
    failures, _ = outcome(run(write_case(tmp_path / "beside.txt", pd=pd)))
    assert failures == ["failed stimulus: the release at 0.2485 us lies within 5 ns of a clock edge, "
                        "so its edge count is unclear"]
