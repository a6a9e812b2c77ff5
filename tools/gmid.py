#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# name: (model section, temperature, vdda)
CORNERS = {
    "tt": ("tt", 27, 3.3),
    "ss_cold": ("ss", -40, 3.0),
    "ss_hot": ("ss", 105, 3.0),
    "ff_hot": ("ff", 105, 3.6),
}
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

# sweep grid
WIDTH = 10.0
EXTENSION = 0.6
LENGTHS = (0.5, 1.0, 2.0, 4.0)
SOURCE_BULK = (0.0, 0.5, 1.0)
DRAIN_SOURCE = (1.0, 0.3)
VGS_STOP = 3.0
VGS_STEP = 0.01

# inverter delay grid
INVERTER_LENGTH = 0.5
INVERTER_NMOS_WIDTH = 2.0
RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
FANOUT = 4

SUMMARY_TARGETS = (8.0, 12.0, 16.0)
SUMMARY_LENGTHS = (0.5, 1.0)

PARAMETERS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth", "vdsat")
COLUMNS = ("corner", "temp", "l", "vsb", "vds", "vgs", "id_w", "gm_id",
           "gm_gds", "ft", "vth", "vdsat")

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


class TableError(Exception):
    pass


def library():
    """The kit's combined model library under $PDK_ROOT, which must be set and hold it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise TableError(f"no model library at {path}; check PDK_ROOT")
    return path


def probe(instance, device, parameter):
    # the kit device is a subcircuit around one BSIM4 instance named m<device>
    return f"@m.{instance}.m{device}[{parameter}]"


def instance_name(length, vsb, vds):
    return f"x_l{round(length * 100):03d}_s{round(vsb * 10):02d}_d{round(vds * 10):02d}"


def mos_geometry(width):
    area = width * EXTENSION
    perimeter = 2 * (width + EXTENSION)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


# ngspice decks

def gmid_deck(device, corner):
    section, temp, _ = CORNERS[corner]
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    lines = [
        f"gm/ID sweep {model} {corner}",
        f".lib {library()} {section}",
        f".temp {temp}",
        f".option temp={temp}",
        "",
    ]

    # pfet nodes mirror the nfet ones below the grounded bulk
    if sign > 0:
        lines.append("Vsweep sweep 0 0")
    else:
        lines.append("Vsweep 0 sweep 0")

    saves = []
    writes = []
    for length in LENGTHS:
        for vsb in SOURCE_BULK:
            for vds in DRAIN_SOURCE:
                name = instance_name(length, vsb, vds)
                tag = name[2:]
                lines += [
                    f"Vs_{tag} s_{tag} 0 {sign * vsb:g}",
                    f"Vg_{tag} g_{tag} sweep {sign * vsb:g}",
                    f"Vd_{tag} d_{tag} s_{tag} {sign * vds:g}",
                    f"{name} d_{tag} g_{tag} s_{tag} 0 {model} w={WIDTH:g} l={length:g} "
                    + mos_geometry(WIDTH),
                ]
                vectors = [probe(name, model, p) for p in PARAMETERS]
                saves += vectors
                writes.append(f"wrdata {tag}.dat " + " ".join(vectors))

    lines += [
        "",
        ".control",
        *(f"save {vector}" for vector in saves),
        f"dc vsweep 0 {VGS_STOP:g} {VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *writes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delay_deck(corner):
    section, temp, vdda = CORNERS[corner]
    half = vdda / 2
    wn = INVERTER_NMOS_WIDTH
    lines = [
        f"thick-oxide inverter fanout-of-{FANOUT} delay {corner}",
        f".lib {library()} {section}",
        f".temp {temp}",
        f".option temp={temp}",
        "",
        ".subckt inverter in out vdd vss wp=4",
        f"XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={{wp}} l={INVERTER_LENGTH:g} "
        f"ad={{wp*{EXTENSION}}} as={{wp*{EXTENSION}}} pd={{2*(wp+{EXTENSION})}} ps={{2*(wp+{EXTENSION})}}",
        f"XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn:g} l={INVERTER_LENGTH:g} "
        + mos_geometry(wn),
        ".ends",
        "",
        f"Vdd vdd 0 {vdda:g}",
        f"Vin src 0 pulse(0 {vdda:g} 5n 0.5n 0.5n 9.5n 20n)",
    ]

    measures = []
    for ratio in RATIOS:
        tag = f"r{round(ratio * 10):02d}"
        wp = ratio * wn
        lines.append(f"Rsrc_{tag} src in_{tag} 50")

        # shaper sees the same fanout as the inverter under test
        lines.append(f"Xshape_{tag} in_{tag} a_{tag} vdd 0 inverter wp={wp:g}")
        for index in range(FANOUT - 1):
            lines.append(f"Xdummy_{tag}_{index} a_{tag} dummy_{tag}_{index} vdd 0 inverter wp={wp:g}")
        lines.append(f"Xdut_{tag} a_{tag} y_{tag} vdd 0 inverter wp={wp:g}")
        for index in range(FANOUT):
            lines.append(f"Xload_{tag}_{index} y_{tag} load_{tag}_{index} vdd 0 inverter wp={wp:g}")

        measures += [
            f"meas tran tphl_{tag} trig v(a_{tag}) val={half:g} rise=2 targ v(y_{tag}) val={half:g} fall=2",
            f"meas tran tplh_{tag} trig v(a_{tag}) val={half:g} fall=2 targ v(y_{tag}) val={half:g} rise=2",
        ]

    lines += [
        "",
        ".control",
        "save " + " ".join(f"a_r{round(r * 10):02d} y_r{round(r * 10):02d}" for r in RATIOS),
        "tran 2p 50n",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# reading ngspice output

def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    text = path.read_text(errors="replace").splitlines()
    rows = [line.split() for line in text if line.strip()]
    if len(rows) < 3:
        raise TableError(f"{path}: too few lines")

    header = rows[0]
    for name in names:
        if name not in header:
            raise TableError(f"{path}: no column {name}")
    if any(len(row) != len(header) for row in rows[1:]):
        raise TableError(f"{path}: ragged rows")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise TableError(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    return {name: data[:, header.index(name)] for name in header}


MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


def read_measures(log, names):
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError("measure failed: " + ", ".join(missing))
    return {name: found[name] for name in names}


# table arithmetic

def log_slope(vgs, current):
    # d ln(ID)/dVGS is exact on an exponential, unlike dID/dVGS / ID
    current = np.abs(np.asarray(current, dtype=float))
    if np.any(current <= 0):
        raise TableError("zero or negative drain current")
    return np.gradient(np.log(current), np.asarray(vgs, dtype=float))


def derive(vgs, values, width):
    current = np.abs(values["id"])
    if np.any(current <= 0):
        raise TableError("zero drain current")
    gm = np.abs(values["gm"]) if "gm" in values else log_slope(vgs, current) * current
    gds = np.abs(values["gds"])

    # op cgg is intrinsic only, the overlap terms come separately
    cgg = np.abs(values["cgg"]) + np.abs(values["cgso"]) + np.abs(values["cgdo"])

    return {
        "vgs": np.asarray(vgs, dtype=float),
        "id_w": current / width,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "ft": gm / (2 * math.pi * cgg),
        "vth": np.abs(values["vth"]),
        "vdsat": np.abs(values["vdsat"]),
    }


def check_gm(table, floor=1e-9, tolerance=0.05):
    # model gm against the slope of its own ID, a guard on the probe names
    reference = log_slope(table["vgs"], table["id_w"])
    valid = table["id_w"] * WIDTH > floor
    if np.count_nonzero(valid) < 5:
        raise TableError("too few points above the current floor")
    error = np.abs(table["gm_id"][valid] / reference[valid] - 1)
    if np.median(error) > tolerance:
        raise TableError(f"model gm disagrees with dID/dVGS by {np.median(error):.1%}")


def at_gm_id(table, target):
    # strong-inversion side of the gm/ID peak, where gm/ID falls with VGS
    gm_id = table["gm_id"]
    peak = int(np.argmax(gm_id))
    if gm_id[peak] < target:
        return None
    for index in range(peak, len(gm_id) - 1):
        high, low = gm_id[index], gm_id[index + 1]
        if high >= target > low:
            fraction = (high - target) / (high - low)
            return {key: column[index] + fraction * (column[index + 1] - column[index])
                    for key, column in table.items()}
    return None


# running

def run_ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise TableError(f"{name}: ngspice exited {result.returncode}")
    return log


def gmid_job(device, corner, runs):
    folder = runs / f"gmid_{device}_{corner}"
    run_ngspice(gmid_deck(device, corner), folder, "sweep")
    model = DEVICES[device]
    rows = []
    for length in LENGTHS:
        for vsb in SOURCE_BULK:
            for vds in DRAIN_SOURCE:
                name = instance_name(length, vsb, vds)
                columns = read_wrdata(folder / f"{name[2:]}.dat",
                                      [probe(name, model, p) for p in PARAMETERS])
                sweep = next(iter(columns.values()))
                values = {p: columns[probe(name, model, p)] for p in PARAMETERS}
                table = derive(sweep, values, WIDTH)
                check_gm(table)
                rows.append(((corner, CORNERS[corner][1], length, vsb, vds), table))
    return rows


def delay_job(corner, runs):
    names = []
    for ratio in RATIOS:
        tag = f"r{round(ratio * 10):02d}"
        names += [f"tphl_{tag}", f"tplh_{tag}"]
    log = run_ngspice(delay_deck(corner), runs / f"delay_{corner}", "inverter")
    measures = read_measures(log, names)
    rows = []
    for ratio in RATIOS:
        tag = f"r{round(ratio * 10):02d}"
        rows.append((corner, CORNERS[corner][2], ratio, measures[f"tplh_{tag}"], measures[f"tphl_{tag}"]))
    return rows


# output

def write_gmid_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for key, table in rows:
            for index in range(len(table["vgs"])):
                writer.writerow(list(key) + [f"{table[c][index]:.6g}" for c in COLUMNS[5:]])


def write_delay_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "vdda", "wp_wn", "tplh_ps", "tphl_ps"))
        for corner, vdda, ratio, tplh, tphl in rows:
            writer.writerow((corner, vdda, ratio, f"{tplh * 1e12:.1f}", f"{tphl * 1e12:.1f}"))


def summary_text(gmid_rows, delay_rows):
    out = []
    for device in DEVICES:
        tables = {key: table for key, table in gmid_rows[device]}
        for length in SUMMARY_LENGTHS:
            out.append(f"{DEVICES[device]}  L = {length:g} um  W = {WIDTH:g} um  |VDS| = 1 V")
            head = f"{'corner':8} {'|vsb|':>5} "
            for target in SUMMARY_TARGETS:
                head += f"| gm/ID {target:<4g}{'uA/um':>7} {'vgs':>5} {'GHz':>5} {'gm/gds':>6} "
            out.append(head.rstrip())
            for corner in CORNERS:
                for vsb in SOURCE_BULK:
                    table = tables[(corner, CORNERS[corner][1], length, vsb, 1.0)]
                    line = f"{corner:8} {vsb:5.1f} "
                    for target in SUMMARY_TARGETS:
                        point = at_gm_id(table, target)
                        if point is None:
                            line += f"| {'':10}{'-':>7} {'-':>5} {'-':>5} {'-':>6} "
                        else:
                            line += (f"| {'':10}{point['id_w'] * 1e6:7.3f} {point['vgs']:5.3f} "
                                     f"{point['ft'] * 1e-9:5.2f} {point['gm_gds']:6.0f} ")
                    out.append(line.rstrip())
            out.append("")

    out.append(f"thick-oxide inverter, L = {INVERTER_LENGTH:g} um, Wn = {INVERTER_NMOS_WIDTH:g} um, "
               f"fanout {FANOUT}, delays in ps")
    out.append(f"{'corner':8} {'vdda':>4} {'wp/wn':>5} {'tplh':>6} {'tphl':>6}")
    for corner, vdda, ratio, tplh, tphl in delay_rows:
        out.append(f"{corner:8} {vdda:4.1f} {ratio:5.1f} {tplh * 1e12:6.0f} {tphl * 1e12:6.0f}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables for the g5v0d10v5 devices")
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args(argv)

    try:
        library()
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = args.out.resolve()
    runs = out / "runs"
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        gmid_futures = {(device, corner): pool.submit(gmid_job, device, corner, runs)
                        for device in DEVICES for corner in CORNERS}
        delay_futures = {corner: pool.submit(delay_job, corner, runs) for corner in CORNERS}

        failures = []
        gmid_rows = {device: [] for device in DEVICES}
        for (device, corner), future in gmid_futures.items():
            try:
                rows = future.result()
            except (TableError, subprocess.SubprocessError) as error:
                failures.append(f"gmid {device} {corner}: {error}")
                continue
            write_gmid_csv(out / f"gmid_{device}_{corner}.csv", rows)
            gmid_rows[device] += rows

        delay_rows = []
        for corner, future in delay_futures.items():
            try:
                delay_rows += future.result()
            except (TableError, subprocess.SubprocessError) as error:
                failures.append(f"delay {corner}: {error}")

    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        return 1

    write_delay_csv(out / "delay.csv", delay_rows)
    (out / "summary.txt").write_text(summary_text(gmid_rows, delay_rows))
    print(f"tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
