#!/usr/bin/env python3
"""The datasheet's plots and its table of electrical characteristics, from one
signoff run of the receiver's configuration."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728", "ff_hot": "#ff7f0e"}

# parameter, row, conditions, limit
CHARACTERISTICS = (
    ("Propagation delay, either edge", "delay", "+/-1.5 V, 25 Mb/s, VCM -2 to 7 V", "max 20"),
    ("Pulse-width distortion", "pulse_width_distortion", "as above", "max 4"),
    ("Propagation delay at 50 Mb/s", "delay_50mbps", "tt, +/-1.5 V", "max 10 (stretch)"),
    ("Rising threshold", "threshold_rising", "VCM -2 to 7 V, settled", "max 200"),
    ("Falling threshold", "threshold_falling", "VCM -2 to 7 V, settled", "min -200"),
    ("Hysteresis", "hysteresis", "VCM -2 to 7 V, settled", "25 to 100"),
    ("Hysteresis change, -40 to 105 C", "hysteresis_temperature", "VDDA 3.0, 3.3, 3.6 V", "max 20"),
    ("Wake-up, PD release to a correct bit", "wake_up", "with the sequencer, bus low", "max 2"),
    ("Comparator start-up", "comparator_startup", "EN release to 95% current", "max 1"),
    ("Active VDDA current", "active_current", "tt, 25 Mb/s, VCM 2.5 V", "max 1.6"),
    ("Power-down current", "powerdown_current", "ff_hot, A and B open, CLK running", "max 2"),
    ("VCM source peaking", "follower_stability", "follower output impedance", "max 3"),
    ("Comparator window margin", "comparator_window", "VCM -2 and 7 V", "min 100"),
    ("VCM shift", "follower_shift", "bus at -2 V and 7 V", "max 100"),
    ("Model delay error", "model_delay", "model against transistors", "max 15"),
    ("Model hysteresis", "model_hysteresis", "fitted model, VCM 2.5 V", "25 to 100"),
    ("Model data-dependent jitter", "model_ddj", "tt, PRBS-7, 2032 bits, +/-0.3 V", "none"),
    ("Mode change, RO wrong after 1 us", "mode_change", "bus +/-1.5 V, VCM -2 to 7 V", "max 0"),
    ("Power-down current, FS and CAN high", "powerdown_current_modes", "ff_hot, A and B open", "max 2"),
    ("Model thresholds against transistors", "model_mode_thresholds", "three modes, VCM 2.5 V", "max 10"),
)

# each mode's rows: (parameter, row, mismatch row or None, limit)
MODE_ROWS = {
    "failsafe": (
        ("Rising threshold", "failsafe_rising", "failsafe_rising_mismatch", "max -20"),
        ("Falling threshold", "failsafe_falling", "failsafe_falling_mismatch", "min -200"),
        ("Hysteresis", "failsafe_hysteresis", None, "25 to 100"),
        ("Propagation delay, +/-1.5 V", "failsafe_delay", None, "max 20"),
        ("Idle bus, RO low samples after 1 us", "failsafe_idle_bus", None, "max 0"),
        ("Shift per volt of VDDA", "failsafe_shift", None, "-34.3 to -32.3"),
    ),
    "iso11898": (
        ("Falling threshold", "iso11898_falling", "iso11898_falling_mismatch", "min 500"),
        ("Rising threshold", "iso11898_rising", "iso11898_rising_mismatch", "max 900"),
        ("Hysteresis", "iso11898_hysteresis", None, "25 to 100"),
        ("Propagation delay, 0 to 2 V", "iso11898_delay", None, "max 20"),
        ("Falling threshold, FS also high", "both_modes_falling", None, "min 500"),
        ("Rising threshold, FS also high", "both_modes_rising", None, "max 900"),
        ("Shift per volt of VDDA", "iso11898_shift", None, "205.6 to 218.4"),
    ),
}
AMPLITUDES = (0.2, 0.3, 0.5, 0.75, 1.0, 1.5)


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of a run's values.csv as (row, where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"unreadable value in {path}: {line}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"value that is not a number in {path}: {line}")
            values.append((line["row"], line["where"], value, line["unit"]))
    return values


def corner_of(where):
    return where.split()[0]


def summary(values, row):
    """Least, typical and largest value of a row over its corners, without
    mismatch samples; typical is the mean of its values at tt."""
    entries = [(where, value, unit) for name, where, value, unit in values
               if name == row and "sample" not in where]
    if not entries:
        raise DatasheetError(f"row {row} has no value")
    units = {unit for _, _, unit in entries}
    if len(units) != 1:
        raise DatasheetError(f"row {row} has units {sorted(units)}")
    typical = [value for where, value, _ in entries if corner_of(where) == "tt"]
    numbers = [value for _, value, _ in entries]
    return (min(numbers), float(np.mean(typical)) if typical else None, max(numbers), units.pop())


def offsets(values):
    """Offset of each mismatch sample, the mean of its rising and falling
    thresholds at the same common mode, in mV."""
    rising, falling = {}, {}
    for name, where, value, _ in values:
        if name == "threshold_rising_mismatch":
            rising[where] = value
        elif name == "threshold_falling_mismatch":
            falling[where] = value
    if not rising or set(rising) != set(falling):
        raise DatasheetError("mismatch samples are missing or unpaired")
    return {where: (rising[where] + falling[where]) / 2 for where in rising}


def number(value, digits=3):
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def characteristics_table(values, label):
    lines = [f".. generated by tools/datasheet.py from the {label}; do not edit",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Limit"]
    for parameter, row, conditions, limit in CHARACTERISTICS:
        low, typical, high, unit = summary(values, row)
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {number(low)}",
                  f"     - {number(typical)}", f"     - {number(high)}", f"     - {unit}",
                  f"     - {limit}"]
    samples = offsets(values)
    offset = np.array(list(samples.values()))
    rise = max(value for name, _, value, _ in values if name == "threshold_rising_mismatch")
    fall = min(value for name, _, value, _ in values if name == "threshold_falling_mismatch")
    lines += ["", f".. |offset_mean| replace:: {offset.mean():.2f} mV",
              f".. |offset_sigma| replace:: {offset.std(ddof=1):.2f} mV",
              f".. |offset_samples| replace:: {len(offset)}",
              f".. |mismatch_rise| replace:: {rise:.1f} mV",
              f".. |mismatch_fall| replace:: {fall:.1f} mV", ""]
    return "\n".join(lines)


def extreme(entries, worst):
    if not entries:
        return None
    return worst(entries)


def mode_table(values, mode, label):
    """A mode's rows at each corner (the worst over its bus common modes) and over the mismatch samples."""
    lines = [f".. generated by tools/datasheet.py from the {label}; do not edit",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", *(f"     - {corner}" for corner in CORNERS), "     - Mismatch, tt",
             "     - Unit", "     - Limit"]
    for parameter, row, mismatch, limit in MODE_ROWS[mode]:
        worst = min if limit.startswith("min") else max
        units = {unit for name, _, _, unit in values if name in (row, mismatch)}
        if not any(name == row for name, _, _, _ in values):
            raise DatasheetError(f"row {row} has no value")
        if len(units) != 1:
            raise DatasheetError(f"row {row} has units {sorted(units)}")
        cells = []
        for corner in CORNERS:
            found = [value for name, where, value, _ in values
                     if name == row and corner_of(where) == corner and "sample" not in where]
            cells.append(number(extreme(found, worst)))
        if mismatch:
            samples = [value for name, _, value, _ in values if name == mismatch]
            if not samples:
                raise DatasheetError(f"row {mismatch} has no value")
            cells.append(f"{min(samples):.4g} to {max(samples):.4g}")
        else:
            cells.append("")
        lines += [f"   * - {parameter}", *(f"     - {cell}" for cell in cells), f"     - {units.pop()}",
                  f"     - {limit}"]
    return "\n".join(lines + [""])


def delay_curve(values):
    """{corner: [(amplitude, slower edge in ns over the common modes)]} from the delay row of a sweep."""
    found = {}
    for name, where, value, _ in values:
        match = re.search(r"amplitude=(\S+)", where)
        if name != "delay" or not match:
            continue
        key = (corner_of(where), float(match.group(1)))
        found[key] = max(found.get(key, value), value)
    curve = {}
    for corner in CORNERS:
        points = [(amplitude, found[corner, amplitude]) for amplitude in AMPLITUDES if (corner, amplitude) in found]
        if len(points) != len(AMPLITUDES):
            raise DatasheetError(f"the delay sweep at {corner} has {len(points)} of {len(AMPLITUDES)} amplitudes")
        curve[corner] = points
    return curve


# plots

def figure(title, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, label, fontsize=7, color="#555555")
    axes.grid(True, color="#dddddd")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(fig)


def load(path, count):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"unreadable {path}: {error}") from error
    if data.shape[1] < 2 * count:
        raise DatasheetError(f"{path} has too few columns")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def plot_transfer(run, values, label, out):
    _, (bus, decide) = load(run / "spec/threshold/tt_vcm_2.5/transfer.txt", 2)
    fig, axes = figure("Threshold transfer, tt, VCM 2.5 V", label)
    axes.plot(bus * 1e3, decide, color=COLOURS["tt"], linewidth=1)
    for row in ("threshold_rising", "threshold_falling"):
        level = [v for name, where, v, _ in values if name == row and where == "tt vcm=2.5"]
        if len(level) != 1:
            raise DatasheetError(f"{row} at tt vcm=2.5 missing")
        axes.axvline(level[0], color="#888888", linestyle="--", linewidth=0.8)
        axes.annotate(f"{level[0]:.1f} mV settled", (level[0], 0.5), fontsize=8,
                      xytext=(4, 0), textcoords="offset points")
    axes.set_xlim(-60, 60)
    axes.set_xlabel("A - B (mV)")
    axes.set_ylabel("RO / VCCD")
    save(fig, out / "threshold_transfer.png")


def plot_modes(run, values, label, out):
    fig, axes = figure("Threshold transfer in each mode, tt, VCM 2.5 V", label)
    modes = (("standard", "tt_vcm_2.5", "#1f77b4"), ("fail-safe", "tt_fs_1_vcm_2.5", "#2ca02c"),
             ("ISO 11898", "tt_can_1_vcm_2.5", "#d62728"))
    for name, folder, colour in modes:
        _, (bus, decide) = load(run / "spec/threshold" / folder / "transfer.txt", 2)
        axes.plot(bus * 1e3, decide, color=colour, linewidth=1, label=name)
    axes.set_xlim(-400, 1000)
    axes.set_xlabel("A - B (mV)")
    axes.set_ylabel("RO / VCCD")
    axes.legend(fontsize=8, loc="center right")
    save(fig, out / "mode_transfer.png")


def plot_delay_curve(curve, label, out):
    fig, axes = figure("Propagation delay against differential amplitude, 25 Mb/s", label)
    for corner, points in curve.items():
        axes.plot(*zip(*points), marker="o", color=COLOURS[corner], label=corner)
    axes.axhline(20, color="#888888", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, 22)
    axes.set_xlabel("amplitude, A - B = +/- this (V)")
    axes.set_ylabel("slower edge, worst of VCM -2 and 7 V (ns)")
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    save(fig, out / "delay_amplitude.png")


def curve_table(curve, label):
    lines = [f".. generated by tools/datasheet.py from the {label}; do not edit",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Amplitude (V)", *(f"     - {corner} (ns)" for corner in CORNERS)]
    for index, amplitude in enumerate(AMPLITUDES):
        lines += [f"   * - +/-{amplitude:g}", *(f"     - {curve[corner][index][1]:.2f}" for corner in CORNERS)]
    return "\n".join(lines + [""])


def plot_delay(values, label, out):
    fig, axes = figure("Propagation delay against bus common mode, +/-1.5 V, 25 Mb/s", label)
    for corner in CORNERS:
        points = sorted((float(re.search(r"vcm=(\S+)", where).group(1)), value)
                        for name, where, value, _ in values
                        if name == "delay" and corner_of(where) == corner)
        if len(points) != 3:
            raise DatasheetError(f"delay at {corner} has {len(points)} common modes")
        axes.plot(*zip(*points), marker="o", color=COLOURS[corner], label=corner)
    axes.axhline(20, color="#888888", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, 22)
    axes.set_xlabel("bus common mode (V)")
    axes.set_ylabel("slower edge (ns)")
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    save(fig, out / "delay_common_mode.png")


def plot_drift(run, label, out):
    fig, axes = figure("Settled hysteresis against temperature", label)
    styles = {"3.0": ":", "3.3": "-", "3.6": "--"}
    for corner in ("tt", "ss_cold", "ff_hot"):
        for vdd, style in styles.items():
            path = run / f"spec/drift/{corner}_vdd_{vdd}/hysteresis.txt"
            if not path.is_file():
                raise DatasheetError(f"missing {path}")
            data = np.loadtxt(path, ndmin=2)
            if data.shape != (3, 2):
                raise DatasheetError(f"{path} is not three temperatures")
            axes.plot(data[:, 0], data[:, 1], style, marker="o", color=COLOURS[corner],
                      label=f"{corner.split('_')[0]} {vdd} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("hysteresis (mV)")
    axes.legend(fontsize=7, ncol=3)
    save(fig, out / "hysteresis_temperature.png")


def plot_wake(run, label, out):
    time, (pd, en, hold, ro) = load(run / "spec/wake/tt/wake.txt", 4)
    fig, axes = figure("Wake from power-down, tt, bus low", label)
    for offset, trace, name in ((6, pd, "PD"), (4, en, "EN"), (2, hold, "HOLD"), (0, ro, "RO")):
        axes.plot(time * 1e6, trace + offset, linewidth=1, label=name)
        axes.annotate(name, (time[-1] * 1e6, offset + 0.5), fontsize=8, xytext=(4, 0),
                      textcoords="offset points")
    axes.set_yticks([])
    axes.set_xlabel("time (us)")
    save(fig, out / "wake.png")


def plot_model(run, label, out):
    fig, axes = figure("Model against transistors, tt, VCM -2 V, +/-1.5 V", label)
    folder = run / "spec/model/tt"
    time, (bus, ro) = load(folder / "square_transistors_-2.txt", 2)
    model_time, (_, model_ro) = load(folder / "square_model_-2.txt", 2)
    window = (time > 1.57e-6) & (time < 1.67e-6)
    model_window = (model_time > 1.57e-6) & (model_time < 1.67e-6)
    axes.plot(time[window] * 1e9, bus[window] / 1.5 * 0.9 + 0.9, color="#888888", linewidth=0.8,
              label="A - B, scaled")
    axes.plot(time[window] * 1e9, ro[window], color=COLOURS["tt"], label="RO, transistors")
    axes.plot(model_time[model_window] * 1e9, model_ro[model_window], "--", color="#d62728",
              label="RO, model")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.legend(fontsize=8)
    save(fig, out / "model_transistors.png")


def plot_jitter(run, label, out):
    fig, axes = figure("Model edge delays on 2032 bits of PRBS-7, tt, +/-0.3 V", label)
    for name, colour in (("-2", COLOURS["ss_cold"]), ("7", COLOURS["ff_hot"])):
        path = run / f"spec/prbs/tt/edges_{name}.txt"
        if not path.is_file():
            raise DatasheetError(f"missing {path}")
        delays = np.loadtxt(path, ndmin=2)[:, 1]
        axes.hist(delays, bins=40, alpha=0.6, color=colour, label=f"VCM {name} V")
    axes.set_xlabel("delay, bus crossing to RO crossing (ns)")
    axes.set_ylabel("edges")
    axes.legend(fontsize=8)
    save(fig, out / "model_jitter.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a signoff run folder of cusp_receiver")
    parser.add_argument("--label", required=True, help="names the run on every plot")
    parser.add_argument("--plots", required=True, help="folder for the PNG files")
    parser.add_argument("--table", required=True, help="reStructuredText table to write")
    parser.add_argument("--curve", help="a signoff sim folder of the delay bench swept over amplitude")
    parser.add_argument("--curve-label", help="names the sweep on its plot and table")
    args = parser.parse_args(argv)

    run = Path(args.run)
    values = read_values(run / "spec" / "values.csv")
    table = characteristics_table(values, args.label)
    modes = {mode: mode_table(values, mode, args.label) for mode in MODE_ROWS}
    out = Path(args.plots)
    out.mkdir(parents=True, exist_ok=True)
    if args.curve:
        if not args.curve_label:
            raise DatasheetError("--curve needs --curve-label")
        curve = delay_curve(read_values(Path(args.curve) / "spec" / "values.csv"))
        plot_delay_curve(curve, args.curve_label, out)
        Path(args.table).with_name("delay_amplitude.rst").write_text(curve_table(curve, args.curve_label))
    plot_modes(run, values, args.label, out)
    plot_transfer(run, values, args.label, out)
    plot_delay(values, args.label, out)
    plot_drift(run, args.label, out)
    plot_wake(run, args.label, out)
    plot_model(run, args.label, out)
    plot_jitter(run, args.label, out)
    Path(args.table).write_text(table)
    for mode, text in modes.items():
        Path(args.table).with_name(f"mode_{mode}.rst").write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
