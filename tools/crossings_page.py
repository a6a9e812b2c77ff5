#!/usr/bin/env python3
"""Write the crossings page from the signoff sim runs that `make crossings` leaves."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

BENCHES = {
    "window": ("network, preamp and comparator",
               "the preamp's output level against the comparator's input window, at -2 V and 7 V"),
    "threshold": ("network, preamp and comparator",
                  "settled thresholds and hysteresis at -2 V, 2.5 V and 7 V, mismatch off"),
    "follower": ("follower", "VCM's shift with the bus at -2 V and at 7 V, one deck"),
    "stability": ("follower", "peaking of VCM's output impedance, one AC run"),
    "startup": ("comparator start-up and bias", "release to 95% of the comparator's current"),
    "delay": ("output stage and whole chain", "propagation delay at 25 Mb/s, -2 V, 2.5 V and 7 V"),
    "powerdown": ("power-down", "current from VDDA, VCCD and IBIAS with the sequencer clocked"),
    "wake": ("sequencer and wake", "release to a correct bit with the bus low, RO dips with the bus high"),
}


class PageError(Exception):
    pass


@dataclass
class Result:
    bench: str
    corner: str
    row: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str

    @property
    def met(self):
        return self.status.startswith("met")


@dataclass
class Failure:
    bench: str
    corner: str
    where: str
    reason: str


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PageError(f"cannot read {path}: {error}") from error


def load_config(path, root):
    """Corners, spec rows and drawn cells of a configuration and everything it includes."""
    corners = {}
    specs = []
    drawn = set()
    queue = [Path(path)]
    seen = set()
    while queue:
        current = queue.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = read_toml(current)
        include = data.get("include", [])
        if isinstance(include, str):
            include = [include]
        queue.extend(Path(root) / name for name in include)
        for corner in data.get("corner", []):
            if not {"name", "process", "vdd", "temp"} <= corner.keys():
                raise PageError(f"{current}: a corner lacks its name, process, vdd or temp")
            corners[corner["name"]] = corner
        for spec in data.get("spec", []):
            if not {"name", "figure"} <= spec.keys():
                raise PageError(f"{current}: a spec row lacks its name or figure")
            specs.append(spec)
        library = data.get("library", {})
        if library.get("layout"):
            drawn |= set(library.get("cells", []))
        drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return corners, specs, drawn


def strip_see(text):
    return re.sub(r";? see \S+$", "", text.strip())


def run_folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def table_cells(line, path, number):
    if not (line.startswith("|") and line.endswith("|")):
        raise PageError(f"{path}:{number}: not a table line: {line!r}")
    cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
    if len(cells) != len(TABLE_HEADER):
        raise PageError(f"{path}:{number}: expected {len(TABLE_HEADER)} cells, got {len(cells)}")
    return cells


def read_table(path):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PageError(f"cannot read {path}: {error}") from error

    if len(lines) < 3:
        raise PageError(f"{path}: no rows")
    if table_cells(lines[0], path, 1) != TABLE_HEADER:
        raise PageError(f"{path}:1: unexpected header {lines[0]!r}")
    if not re.fullmatch(r"\|(---\|){8}", lines[1]):
        raise PageError(f"{path}:2: not a separator line: {lines[1]!r}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = dict(zip(TABLE_HEADER, table_cells(line, path, number)))
        for name in ("Worst", "Least", "Greatest"):
            if cells[name]:
                try:
                    float(cells[name])
                except ValueError:
                    raise PageError(f"{path}:{number}: {name} is not a number: {cells[name]!r}") from None
        if not cells["Status"]:
            raise PageError(f"{path}:{number}: no status")
        rows.append(cells)
    return rows


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUES_HEADER:
                raise PageError(f"{path}:1: unexpected header {header!r}")
            values = []
            for number, fields in enumerate(reader, start=2):
                if len(fields) != len(VALUES_HEADER):
                    raise PageError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields")
                entry = dict(zip(VALUES_HEADER, fields))
                try:
                    value = float(entry["value"])
                except ValueError:
                    raise PageError(f"{path}:{number}: value is not a number: {entry['value']!r}") from None
                if not math.isfinite(value):
                    raise PageError(f"{path}:{number}: value is not finite")
                values.append(entry)
            return values
    except OSError as error:
        raise PageError(f"cannot read {path}: {error}") from error
    except csv.Error as error:
        raise PageError(f"{path}: {error}") from error


FIGURES = re.compile(r"\S+=\S+(, \S+=\S+)*")


def run_lines(log_lines, bench):
    """What signoff printed for each run of the bench, by run folder name."""
    runs = {}
    for line in log_lines:
        head, separator, text = line.partition(": ")
        if separator and head.startswith(bench + " "):
            where = head[len(bench) + 1:]
            runs[run_folder_name(where)] = (where, text.strip())
    return runs


def error_line(run_log):
    if run_log.is_file():
        for line in run_log.read_text(errors="replace").splitlines():
            if "error" in line.lower():
                return line.strip()
    return "the run gave no figure and signoff printed no reason"


def read_run(runs, bench, corner, rows_by_label):
    """Results and failed runs of one bench at one crossing."""
    folder = runs / bench / corner
    log_path = runs / bench / f"{corner}.log"
    try:
        log_lines = log_path.read_text().splitlines()
    except OSError as error:
        raise PageError(f"cannot read {log_path}: {error}") from error

    for line in log_lines:
        if line.startswith("SIGNOFF ERROR"):
            reason = f"signoff refused the run: {strip_see(line.partition(':')[2])}"
            results = [Result(bench, corner, spec["name"], "", "", "", "", "not run")
                       for spec in rows_by_label.values() if not spec.get("stretch")]
            return results, [Failure(bench, corner, corner, reason)], set()

    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")

    results = []
    for cells in table:
        spec = rows_by_label.get(cells["Row"])
        if spec is None:
            raise PageError(f"{folder / 'spec' / 'table.md'}: row {cells['Row']!r} is not a row of bench {bench}")
        if spec.get("stretch"):
            continue
        where = cells["Where"]
        if where and not (where == corner or where.startswith(corner + " ")):
            raise PageError(f"{folder / 'spec' / 'table.md'}: row {spec['name']} is at {where!r}, not at {corner}")
        results.append(Result(bench, corner, spec["name"], cells["Limit"], cells["Worst"], cells["Unit"],
                              where[len(corner):].strip(), cells["Status"]))

    # a row with one failed run keeps none of its values, so a run missing from
    # values.csv has failed only if signoff printed no figures for it
    measured = {run_folder_name(entry["where"]) for entry in values}
    printed = run_lines(log_lines, bench)
    failures = []
    run_root = folder / "spec" / bench
    if not run_root.is_dir():
        raise PageError(f"cannot read {run_root}: no run folders")
    for run in sorted(path for path in run_root.iterdir() if path.is_dir()):
        if run.name in measured:
            continue
        where, text = printed.get(run.name, (run.name, ""))
        if FIGURES.fullmatch(text):
            continue
        failures.append(Failure(bench, corner, where, strip_see(text) if text else error_line(run / "run.log")))

    return results, failures, {entry["netlist"] for entry in values}


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\s|$|[.,;:!?)\]])", r"\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            bullet = f"   {'*' if index == 0 else ' '} -"
            lines.append(f"{bullet} {escape(str(cell))}" if str(cell) else bullet)
    lines.append("")
    return lines


def passives(corner):
    res = corner.get("res")
    cap = corner.get("cap")
    if res is None and cap is None:
        return "typical"
    if res == cap:
        return res
    return f"res {res or 'typical'}, cap {cap or 'typical'}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def write_page(commit, corners, benches, crossing_names, results, failures, netlists, drawn):
    if "schematic" in netlists and drawn:
        source = (f"The runs simulate {', '.join(sorted(drawn))} from its extracted layout and every "
                  "other block from its schematic netlist.")
    elif drawn:
        source = f"The runs simulate {', '.join(sorted(drawn))} from its extracted layout."
    else:
        source = f"The figures come from the {' and '.join(sorted(netlists)) or 'no'} netlists."
    lines = heading("Crossings of the specification's ranges", "=")
    lines += [
        "The locked corners pair slow transistors with slow passives and the low supply, and fast",
        "with fast. The crossings below combine the specification's ranges the other ways: slow",
        "transistors cold against fast passives, fast transistors hot at the low supply, and the",
        "skewed processes at both ends of the temperature range. Each block is run through its",
        "shortest testbench once at each crossing, with mismatch off, and every figure is held to",
        "the limit of the specification's row or of the project's row on the same bench.",
        "",
        "This page is generated by tools/crossings_page.py from the runs of ``make crossings`` on",
        f"commit {commit}, and is not edited by hand. {source}",
        "",
    ]

    lines += heading("Crossings", "-")
    lines += [
        "VDDA pairs with VCCD as at the locked corners. fs_hot_3v6 is there for the power-down",
        "current, which PMOS leakage makes larger at fs than at ff at 3.6 V and 105 C.",
        "",
    ]
    lines += list_table(
        ["Crossing", "Process", "VDDA (V)", "VCCD (V)", "Temperature (C)", "Passives"],
        [[name, corners[name]["process"], f"{corners[name]['vdd']:.1f}",
          f"{corners[name].get('params', {}).get('vccd', '')}", f"{corners[name]['temp']:g}",
          passives(corners[name])] for name in crossing_names],
        [20, 12, 12, 12, 16, 28])

    lines += heading("Testbenches", "-")
    lines += [
        "Each block is run through the shortest testbench that holds one of its rows. The function",
        "bench is not run, because a PRBS-7 run from power-down is the longest bench. supply, drift",
        "and sequencing are not run either. The active current is stated at the typical corner",
        "alone, drift sweeps temperature within its own deck, and sequencing tests the order of the",
        "supplies rather than a block. The mismatch rows are left out (``--samples 0``), and the",
        "delay bench runs at 25 Mb/s alone, so its stretch row at 50 Mb/s is left out too.",
        "",
    ]
    lines += list_table(["Bench", "Blocks", "Runs at each crossing"],
                        [[bench, *BENCHES[bench]] for bench in benches], [14, 30, 56])

    missed = [result for result in results if not result.met]
    lines += heading("Misses and failed runs", "-")
    if not missed and not failures:
        lines += ["Every row was met at every crossing, and every run gave its figures.", ""]
    if missed:
        lines += ["These rows were missed or not measured."]
        lines += [""]
        lines += list_table(["Crossing", "Bench", "Row", "Worst", "Limit", "Status"],
                            [[result.corner, result.bench, result.row,
                              f"{result.worst} {result.unit}".strip() if result.worst else "",
                              f"{result.limit} {result.unit}".strip(), result.status] for result in missed],
                            [16, 12, 22, 14, 18, 18])
    if failures:
        lines += ["These runs failed and gave no figure."]
        lines += [""]
        lines += list_table(["Crossing", "Bench", "Run", "Reason"],
                            [[failure.corner, failure.bench, failure.where, failure.reason]
                             for failure in failures],
                            [16, 12, 22, 50])

    lines += heading("Results", "-")
    lines += ["Worst is the worst figure over the runs of a row, at the parameters given under At.",
              "The status is the one that signoff printed.", ""]
    for bench in benches:
        lines += heading(bench, "~")
        rows = [[result.corner, result.row, f"{result.limit} {result.unit}".strip(),
                 f"{result.worst} {result.unit}".strip() if result.worst else "",
                 result.where, result.status]
                for corner in crossing_names for result in results
                if result.bench == bench and result.corner == corner]
        if rows:
            lines += list_table(["Crossing", "Row", "Limit", "Worst", "At", "Status"], rows,
                                [16, 22, 18, 12, 18, 14])
        else:
            lines += ["No row of this bench was measured at any crossing.", ""]

    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of BENCH/CORNER runs and BENCH/CORNER.log")
    parser.add_argument("--config", type=Path, required=True, help="configuration that defines the crossings")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root for the configuration's includes")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if not args.commit.strip():
            raise PageError("no commit given")
        corners, specs, drawn = load_config(args.root / args.config, args.root)
        for name in args.corners:
            if name not in corners:
                raise PageError(f"{args.config}: no corner {name}")
        for bench in args.benches:
            if bench not in BENCHES:
                raise PageError(f"no description of bench {bench}")

        results, failures, netlists = [], [], set()
        for bench in args.benches:
            rows_by_label = {}
            for spec in specs:
                if spec["figure"].split(".")[0] != bench:
                    continue
                label = spec.get("about", spec["name"])
                if label in rows_by_label:
                    raise PageError(f"rows {rows_by_label[label]['name']} and {spec['name']} share one description")
                rows_by_label[label] = spec
            for corner in args.corners:
                found, failed, used = read_run(args.runs, bench, corner, rows_by_label)
                results += found
                failures += failed
                netlists |= used

        page = write_page(args.commit.strip(), corners, args.benches, args.corners, results, failures,
                          netlists, drawn)
        args.output.write_text(page)
    except PageError as error:
        print(f"crossings_page: error: {error}", file=sys.stderr)
        return 1

    missed = sum(not result.met for result in results)
    print(f"crossings_page: {args.output}: {len(results) - missed} rows met, {missed} missed or not measured, "
          f"{len(failures)} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
