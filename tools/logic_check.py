#!/usr/bin/env python3
"""Check the wake sequencer and the receiver model on the waveforms of the logic bench."""

import argparse
import bisect
import math
import sys
from pathlib import Path

COLUMNS = ("clk", "rst_n", "pd", "en", "hold", "ready", "a", "b", "ro")

# scenarios that every run must hold, each credited once the wake after it has run its whole count
SCENARIOS = {
    "power_up": "wake from the first power-down",
    "short_pd_pulse": "power-down pulse shorter than a clock",
    "pd_during_count": "power-down during the hold count",
    "rst_during_count": "reset during the hold count",
    "clock_stopped_before_en": "clock stopped between the release and EN",
    "clock_stopped_during_count": "clock stopped during the hold count",
}


class WaveformError(Exception):
    pass


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: the first line is not a header starting with time")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column for {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite: {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise WaveformError(f"{path}:{number}: time goes backwards")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    columns = list(zip(*rows))
    return {name: list(columns[index]) for index, name in enumerate(names)}


class Logic:
    """A signal read against a threshold: its level at the start and its edges."""

    def __init__(self, initial, edges):
        self.initial = initial
        self.edges = edges
        self.times = [time for time, _ in edges]

    @classmethod
    def from_samples(cls, times, values, threshold):
        high = values[0] > threshold
        initial = high
        edges = []
        for index in range(1, len(times)):
            now = values[index] > threshold
            if now != high:
                before = values[index - 1]
                fraction = (threshold - before) / (values[index] - before)
                time = times[index - 1] + fraction * (times[index] - times[index - 1])
                edges.append((time, now))
                high = now
        return cls(initial, edges)

    def level(self, time):
        index = bisect.bisect_right(self.times, time)
        return self.edges[index - 1][1] if index else self.initial

    def edges_in(self, start, stop):
        """Edges after start and up to stop."""
        first = bisect.bisect_right(self.times, start)
        last = bisect.bisect_right(self.times, stop)
        return self.edges[first:last]


def release_of(rst_n, pd):
    """rst_n and not pd, the sequencer's asynchronous release."""
    events = sorted([(time, "rst_n", high) for time, high in rst_n.edges]
                    + [(time, "pd", high) for time, high in pd.edges])
    levels = {"rst_n": rst_n.initial, "pd": pd.initial}
    released = levels["rst_n"] and not levels["pd"]
    initial = released
    edges = []
    for time, name, high in events:
        levels[name] = high
        now = levels["rst_n"] and not levels["pd"]
        if now != released:
            edges.append((time, now))
            released = now
    return Logic(initial, edges)


def whole_bits(span, bit):
    return math.floor(span / bit + 1e-6)


def microseconds(time):
    return f"{time * 1e6:.4f} us"


class Checker:
    def __init__(self, waves, vccd, hold_cycles, sync_edges=2, clock_ns=40.0, bit_ns=40.0,
                 latency_ns=5.0, ro_settle_ns=20.0, bus_min_v=0.1):
        self.times = waves["time"]
        self.ro = waves["ro"]
        self.bus = [a - b for a, b in zip(waves["a"], waves["b"])]
        self.threshold = vccd / 2
        # a level counts only outside the middle 40% of the supply, where an unknown bit lands
        self.high = 0.7 * vccd
        self.low = 0.3 * vccd
        self.waves = waves
        self.hold_cycles = hold_cycles
        self.sync_edges = sync_edges
        self.clock = clock_ns * 1e-9
        self.bit = bit_ns * 1e-9
        self.latency = latency_ns * 1e-9
        self.ro_settle = ro_settle_ns * 1e-9
        self.bus_min = bus_min_v
        self.logic = {name: Logic.from_samples(self.times, waves[name], self.threshold)
                      for name in ("clk", "rst_n", "pd", "en", "hold", "ready")}
        self.release = release_of(self.logic["rst_n"], self.logic["pd"])
        self.clock_edges = [time for time, high in self.logic["clk"].edges if high]
        self.failures = []
        self.ran = {name: 0 for name in SCENARIOS}
        self.wakes = 0
        self.bits = 0

    def fail(self, check, message):
        self.failures.append(f"{check}: {message}")

    def value(self, values, time):
        index = bisect.bisect_right(self.times, time)
        if index == 0:
            return values[0]
        if index >= len(self.times):
            return values[-1]
        before = index - 1
        span = self.times[index] - self.times[before]
        if span <= 0:
            return values[index]
        weight = (time - self.times[before]) / span
        return values[before] + weight * (values[index] - values[before])

    def level(self, values, time):
        """True or False for a valid logic level, None between the two."""
        value = self.value(values, time)
        if value > self.high:
            return True
        if value < self.low:
            return False
        return None

    def clocks_in(self, start, stop):
        first = bisect.bisect_right(self.clock_edges, start)
        last = bisect.bisect_right(self.clock_edges, stop)
        return self.clock_edges[first:last]

    def edge_number(self, release, time):
        """The clock edge after the release that an output edge at time follows."""
        return len(self.clocks_in(release, time))

    def run(self):
        end = self.times[-1]
        falls = [time for time, high in self.release.edges if not high]
        rises = [time for time, high in self.release.edges if high]
        if not falls:
            self.fail("reset", "the sequencer was never reset by PD or RST_N")
        for number, fall in enumerate(falls):
            later = [time for time in rises if time > fall]
            rise = later[0] if later else None
            following = [time for time in falls if rise is not None and time > rise]
            stop = following[0] if following else end
            scenarios = self.check_reset(fall, rise, first=number == 0)
            if rise is None:
                self.check_held(fall + self.ro_settle, end, fall)
                continue
            hold_fall, completed, stops = self.check_wake(rise, stop)
            self.check_held(fall + self.ro_settle, hold_fall if hold_fall is not None else stop, fall)
            if hold_fall is not None:
                self.check_bits(hold_fall, stop)
            if completed:
                self.wakes += 1
                for name in scenarios + stops:
                    self.ran[name] += 1
        for name, count in self.ran.items():
            if not count:
                self.fail("coverage", f"the check of the {SCENARIOS[name]} did not run")

    def check_reset(self, fall, rise, first):
        """Outputs at once on a power-down or reset, and the scenario that it starts."""
        near = self.clocks_in(fall - self.latency, fall + self.latency)
        if near:
            self.fail("stimulus", f"the reset at {microseconds(fall)} lies within "
                      f"{self.latency * 1e9:g} ns of a clock edge, so its response cannot be told from the clock's")
        settled = fall + self.latency
        if rise is not None:
            settled = min(settled, rise)
        expected = {"en": False, "hold": True, "ready": False}
        for name, level in expected.items():
            if self.level(self.waves[name], settled) != level:
                value = self.value(self.waves[name], settled)
                self.fail("reset", f"{name.upper()} not {'high' if level else 'low'} ({value:.3f} V) "
                          f"{self.latency * 1e9:g} ns after the reset at {microseconds(fall)}")
            for time, _ in self.logic[name].edges_in(settled, rise if rise is not None else self.times[-1]):
                self.fail("reset", f"{name.upper()} moved at {microseconds(time)} during the reset "
                          f"from {microseconds(fall)}")

        scenarios = []
        if first:
            scenarios.append("power_up")
            return scenarios
        by_pd = self.logic["pd"].level(fall + 1e-12)
        before = fall - 1e-12
        counting = self.logic["en"].level(before) and self.logic["hold"].level(before)
        short = (rise is not None and rise - fall < self.clock
                 and not self.clocks_in(fall, rise))
        if by_pd and short:
            scenarios.append("short_pd_pulse")
        if counting:
            scenarios.append("pd_during_count" if by_pd else "rst_during_count")
        return scenarios

    def check_wake(self, release, stop):
        """EN on the synchroniser's last clock edge after the release, HOLD and READY a full count later."""
        near = self.clocks_in(release - self.latency, release + self.latency)
        if near:
            self.fail("stimulus", f"the release at {microseconds(release)} lies within "
                      f"{self.latency * 1e9:g} ns of a clock edge, so its edge count is unclear")
        clocks = [time for time in self.clocks_in(release, stop) if time + self.latency <= stop]
        en_number = self.sync_edges
        hold_number = self.sync_edges + self.hold_cycles
        expected = [("en", True, en_number, "rose"), ("hold", False, hold_number, "fell"),
                    ("ready", True, hold_number, "rose")]
        hold_fall = None
        for name, level, number, verb in expected:
            target = clocks[number - 1] if len(clocks) >= number else None
            edges = self.logic[name].edges_in(release, stop)
            for time, high in edges:
                if high != level:
                    self.fail("sequence", f"{name.upper()} {'rose' if high else 'fell'} at "
                              f"{microseconds(time)} after the release at {microseconds(release)}")
            moves = [time for time, high in edges if high == level]
            if name == "hold" and moves:
                hold_fall = moves[0]
            right = [time for time in moves if target is not None and target <= time <= target + self.latency]
            if right:
                moves.remove(right[0])
            elif target is not None and not moves:
                self.fail("sequence", f"{name.upper()} never {verb} after the release at "
                          f"{microseconds(release)}, due on clock edge {number} ({microseconds(target)})")
            for time in moves:
                edge = self.edge_number(release, time)
                where = f"on clock edge {edge}" if edge else "before any clock edge"
                self.fail("sequence", f"{name.upper()} {verb} at {microseconds(time)} {where} after the "
                          f"release at {microseconds(release)}, not on edge {number} "
                          f"({self.describe(number)})")

        # the wake ran its course once its window held the whole count, right or wrong
        completed = len(clocks) >= hold_number
        stops = []
        if completed:
            edges = [release] + clocks[:hold_number]
            for number in range(1, len(edges)):
                if edges[number] - edges[number - 1] > 2 * self.clock:
                    stops.append("clock_stopped_before_en" if number <= en_number
                                  else "clock_stopped_during_count")
        return hold_fall, completed, sorted(set(stops))

    def describe(self, number):
        if number == self.sync_edges:
            return "the synchroniser's last stage"
        return f"EN's edge and {self.hold_cycles} more"

    def check_held(self, start, stop, fall):
        """RO high from the reset until HOLD falls."""
        first = bisect.bisect_left(self.times, start)
        last = bisect.bisect_right(self.times, stop)
        for index in range(first, last):
            if self.ro[index] <= self.high:
                self.fail("ro held", f"RO fell to {self.ro[index]:.3f} V at {microseconds(self.times[index])}, while "
                          f"held from the reset at {microseconds(fall)} to "
                          f"{microseconds(stop)}")
                return

    def check_bits(self, hold_fall, stop):
        """RO at the middle of each bit of the bus after HOLD falls."""
        crossings = [time for time, _ in Logic.from_samples(self.times, self.bus, 0.0).edges_in(hold_fall, stop)]
        middles = []
        if crossings:
            middles += [crossings[0] - (index + 0.5) * self.bit
                        for index in range(whole_bits(crossings[0] - hold_fall, self.bit))]
            for start, end in zip(crossings, crossings[1:]):
                middles += [start + (index + 0.5) * self.bit for index in range(round((end - start) / self.bit))]
            start = crossings[-1]
        else:
            start = hold_fall
        middles += [start + (index + 0.5) * self.bit for index in range(whole_bits(stop - start, self.bit))]

        levels = set()
        for middle in sorted(middles):
            bus = self.value(self.bus, middle)
            if abs(bus) < self.bus_min:
                continue
            high = bus > 0
            levels.add(high)
            self.bits += 1
            ro = self.value(self.ro, middle)
            if self.level(self.ro, middle) != high:
                self.fail("ro follows bus", f"RO {'low' if high else 'high'} ({ro:.3f} V) at "
                          f"{microseconds(middle)} in the middle of a {'high' if high else 'low'} bit")
        if levels != {False, True}:
            self.fail("ro follows bus", f"no bits of both levels on the bus after HOLD fell at "
                      f"{microseconds(hold_fall)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="wrdata file of the logic bench with a header of names")
    parser.add_argument("--vccd", type=float, required=True, help="logic supply in volts")
    parser.add_argument("--hold-cycles", type=int, required=True, help="clock edges from EN to HOLD's fall")
    parser.add_argument("--sync-edges", type=int, default=2, help="clock edges from the release to EN")
    parser.add_argument("--clock-ns", type=float, default=40.0, help="clock period")
    parser.add_argument("--bit-ns", type=float, default=40.0, help="bit period of the bus")
    parser.add_argument("--latency-ns", type=float, default=5.0,
                        help="longest delay from a clock edge or a reset to the outputs")
    parser.add_argument("--ro-settle-ns", type=float, default=20.0,
                        help="time for RO to rise after a reset")
    args = parser.parse_args(argv)
    if args.vccd <= 0 or args.hold_cycles < 1 or args.sync_edges < 1:
        parser.error("--vccd, --hold-cycles and --sync-edges must be positive")

    try:
        checker = Checker(read_waveforms(args.wrdata), args.vccd, args.hold_cycles, args.sync_edges,
                          args.clock_ns, args.bit_ns, args.latency_ns, args.ro_settle_ns)
        checker.run()
    except WaveformError as error:
        print(f"logic_check: error: {error}", file=sys.stderr)
        return 1
    for failure in checker.failures:
        print(f"failed {failure}")
    counts = ", ".join(f"{name} {count}" for name, count in checker.ran.items())
    print(f"checked: {checker.wakes} wakes, {checker.bits} bits; {counts}")
    print(f"failures = {len(checker.failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
