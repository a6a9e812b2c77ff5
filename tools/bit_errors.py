#!/usr/bin/env python3
"""Count wrong bits of RO against the PRBS that prbs.py wrote for the bench."""

import argparse
import bisect
import math
import sys
from pathlib import Path

from prbs import add_pattern_options, pattern_from


class WaveformError(Exception):
    pass


def read_wrdata(path):
    """Time and the first signal column of an ngspice wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    times = []
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite: {line.strip()!r}")
        if len(row) < 2:
            raise WaveformError(f"{path}:{number}: expected time and v(ro), got one column")
        if times and row[0] < times[-1]:
            raise WaveformError(f"{path}:{number}: time goes backwards")
        times.append(row[0])
        values.append(row[1])
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, values


def value_at(times, values, time):
    if time < times[0] or time > times[-1]:
        raise WaveformError(
            f"the waveform ({times[0]:.4g} s to {times[-1]:.4g} s) does not cover a sample at {time:.4g} s")
    index = bisect.bisect_right(times, time)
    if index >= len(times):
        return values[-1]
    before = index - 1
    span = times[index] - times[before]
    if span <= 0:
        return values[index]
    weight = (time - times[before]) / span
    return values[before] + weight * (values[index] - values[before])


def count_errors(times, values, pattern, fraction, threshold):
    period = pattern.period_ns * 1e-9
    start = pattern.start_ns * 1e-9
    errors = 0
    checked = 0
    for index, expected in enumerate(pattern.data_bits()):
        sample = value_at(times, values, start + (index + fraction) * period)
        if (sample > threshold) != bool(expected):
            errors += 1
        checked += 1
    return errors, checked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="ngspice wrdata file with time and v(ro)")
    add_pattern_options(parser)
    parser.add_argument("--threshold", type=float, required=True, help="logic threshold in volts (VCCD/2)")
    parser.add_argument("--sample-fraction", type=float, default=0.75,
                        help="sample point as a fraction of the bit from its start")
    args = parser.parse_args(argv)
    pattern = pattern_from(args, parser)
    if not 0 < args.sample_fraction < 1:
        parser.error("--sample-fraction must lie between 0 and 1")

    try:
        times, values = read_wrdata(args.wrdata)
        errors, checked = count_errors(times, values, pattern, args.sample_fraction, args.threshold)
    except WaveformError as error:
        print(f"bit_errors: error: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
