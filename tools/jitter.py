#!/usr/bin/env python3
"""Edge delays and data-dependent jitter of RO against the bus, from an
ngspice wrdata file of v(ab) and v(ro)."""

import argparse
import sys

import numpy as np


class JitterError(Exception):
    pass


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"unreadable {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise JitterError(f"{path} is not a wrdata file of two vectors")
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path} holds a value that is not a number")
    return data[:, 0], data[:, 1], data[:, 3]


def crossings(time, value, level):
    """(time, direction) of every crossing of level, direction +1 or -1."""
    above = value - level
    rising = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    falling = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    index = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(index)
    index, directions = index[order], directions[order]
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index]), directions


def edge_delays(time, bus, ro, vccd, start):
    """Delay of each RO edge after the bus crossing that caused it. Every bus
    crossing after start must be followed, before the next one, by exactly one
    RO edge in the same direction."""
    bus_times, bus_directions = crossings(time, bus, 0.0)
    ro_times, ro_directions = crossings(time, ro, vccd / 2)
    keep = bus_times > start
    bus_times, bus_directions = bus_times[keep], bus_directions[keep]
    keep = ro_times > bus_times[0] if bus_times.size else ro_times > start
    ro_times, ro_directions = ro_times[keep], ro_directions[keep]
    if bus_times.size < 2:
        raise JitterError("fewer than two bus edges after the start")
    if ro_times.size != bus_times.size:
        raise JitterError(f"{bus_times.size} bus edges but {ro_times.size} RO edges")
    ends = np.append(bus_times[1:], np.inf)
    if np.any(ro_times >= ends) or np.any(ro_directions != bus_directions):
        raise JitterError("an RO edge is missing, extra or of the wrong direction")
    return ro_times - bus_times, bus_directions


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of v(ab) and v(ro)")
    parser.add_argument("--vccd", type=float, required=True)
    parser.add_argument("--start-ns", type=float, required=True, help="first bus edge counted")
    parser.add_argument("--edges", help="file to write each edge's direction and delay to")
    args = parser.parse_args(argv)

    time, bus, ro = read_wave(args.wave)
    delays, directions = edge_delays(time, bus, ro, args.vccd, args.start_ns * 1e-9)
    if args.edges:
        np.savetxt(args.edges, np.column_stack([directions, delays * 1e9]), fmt="%+d %.4f",
                   header="direction delay_ns")
    print(f"edges = {delays.size}")
    print(f"ddj_ns = {(delays.max() - delays.min()) * 1e9:.4f}")
    print(f"delay_min_ns = {delays.min() * 1e9:.4f}")
    print(f"delay_max_ns = {delays.max() * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
