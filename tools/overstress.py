#!/usr/bin/env python3
"""Count MOSFETs of the receiver past their voltage ratings at operating points
with the bus at +7 V and -2 V, running, powered down and with VDDA absent, in every mode."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"

# gate to source, drain or bulk, and drain to source, in volts
RATINGS = {"thick": (5.5, 10.5), "thin": (1.98, 1.98)}
OXIDES = {"g5v0d10v5": "thick", "01v8": "thin"}

# state: (vdda present, en high, hold high)
STATES = {
    "running": (True, True, False),
    "powered down": (True, False, True),
    "vdda absent, enabled": (False, True, False),
    "vdda absent, disabled": (False, False, True),
}
BUSES = ((7.0, -2.0), (-2.0, 7.0))
# mode: (fs high, can high)
MODES = {"standard": (False, False), "fail-safe": (True, False), "iso 11898": (False, True), "fs and can": (True, True)}
# the deck's nodes on the receiver's ports
PORTS = ["a", "b", "ro", "en", "fs", "can", "hold", "ibias", "vdda", "vccd", "0"]


class OverstressError(Exception):
    pass


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt, names in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def oxide(model):
    for key, kind in OXIDES.items():
        if key in model:
            return kind
    raise OverstressError(f"no rating for the MOSFET model {model}")


def mosfets(cells, top, instance, nodes):
    """(name, oxide, drain, gate, source, bulk) of every MOSFET under an instance of top whose ports meet
    the given nodes, with ngspice's node names."""
    if top not in cells:
        raise OverstressError(f"no subcircuit {top} in the netlist")
    if len(nodes) != len(cells[top][0]):
        raise OverstressError(f"{top} has {len(cells[top][0])} ports, not {len(nodes)}")
    return list(_expand(cells, top, instance, nodes))


def _expand(cells, name, path, ports):
    formal, elements = cells[name]
    mapping = dict(zip(formal, ports))

    def node(net):
        if net in mapping:
            return mapping[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{path}.{net}"

    for words in elements:
        kind = words[0][0]
        if kind not in "xm":
            continue
        nets = [w for w in words[1:] if "=" not in w]
        model = nets[-1]
        nodes = [node(n) for n in nets[:-1]]
        here = f"{path}.{words[0]}"
        if "fet" in model and len(nodes) == 4:
            yield (here, oxide(model), *nodes)
        elif kind == "x" and model in cells:
            if len(nodes) != len(cells[model][0]):
                raise OverstressError(f"{here} gives {len(nodes)} nodes to {model}, which has {len(cells[model][0])}")
            yield from _expand(cells, model, here, nodes)
        elif kind == "m":
            raise OverstressError(f"{here} is a MOSFET of unknown model {model}")


def read_raw(path):
    """Node voltages of an ASCII ngspice raw file of one operating point, as {node: volts}."""
    path = Path(path)
    if not path.is_file():
        raise OverstressError(f"missing {path}")
    text = path.read_text()
    match = re.search(r"No\. Variables:\s*(\d+)", text)
    if not match or "Variables:" not in text or "Values:" not in text:
        raise OverstressError(f"{path} is not an ASCII raw file")
    count = int(match.group(1))
    names = []
    for line in text.split("Variables:", 2)[2].split("Values:")[0].strip().splitlines():
        words = line.split()
        if len(words) >= 3 and words[2] == "voltage":
            names.append(words[1].lower())
        elif len(words) >= 2:
            names.append(None)
    values = text.split("Values:")[1].split()
    if len(names) != count or len(values) != count + 1:
        raise OverstressError(f"{path} lists {len(names)} of {count} variables and {len(values) - 1} values")
    try:
        numbers = [float(value) for value in values[1:]]
    except ValueError as error:
        raise OverstressError(f"unreadable value in {path}: {error}") from error
    voltages = {name: number for name, number in zip(names, numbers) if name}
    voltages = {re.sub(r"^v\((.*)\)$", r"\1", name): number for name, number in voltages.items()}
    voltages["0"] = 0.0
    return voltages


def stresses(devices, voltages):
    """Each device's gate and drain-source stress in volts, as (name, oxide, gate, drain_source)."""
    found = []
    for name, kind, drain, gate, source, bulk in devices:
        try:
            d, g, s, b = (voltages[n] for n in (drain, gate, source, bulk))
        except KeyError as error:
            raise OverstressError(f"no voltage for node {error} of {name}") from error
        found.append((name, kind, max(abs(g - s), abs(g - d), abs(g - b)), abs(d - s)))
    return found


def violations(found):
    """Devices past their oxide's rating."""
    return [(name, kind, gate, drain_source) for name, kind, gate, drain_source in found
            if gate > RATINGS[kind][0] or drain_source > RATINGS[kind][1]]


def worst(found, kind, column):
    values = [row[column] for row in found if row[1] == kind]
    return max(values) if values else 0.0


def cases():
    """(state, vdda present, en high, hold high, fs high, can high, a, b) of every operating point."""
    return [(f"{state}, {mode}", *settings, *pins, a, b) for mode, pins in MODES.items()
            for state, settings in STATES.items() for a, b in BUSES]


def deck(header, netlist, raws):
    """Operating points in every case; VDDA is held by 1 Mohm when absent."""
    lines = ["cusp-receiver device voltages",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {BENCH / 'common.inc'}",
             "Vdda vdda_source 0 {vdd}", "Rdda vdda_source vdda 1m",
             "Vccd vccd 0 {vccd}", "Vref vref 0 {vdd}", "Xiref ibias vref 0 bench_iref",
             "Ven en_source 0 0", "Ren en_source en 50", "Vhold hold_source 0 0", "Rhold hold_source hold 50",
             "Va a_source 0 0", "Ra a_source a 50", "Vb b_source 0 0", "Rb b_source b 50",
             "Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver", "Xload ro vccd 0 bench_load",
             ".control", "set filetype=ascii",
             # the corner's supplies, kept in variables because each op starts a new plot
             "let vdd_value = @vdda[dc]", 'set vdd_value = "$&vdd_value"',
             "let vccd_value = @vccd[dc]", 'set vccd_value = "$&vccd_value"']
    for (state, present, enabled, held, failsafe, iso, a, b), raw in zip(cases(), raws):
        lines += [f"* {state}, a {a:g} V, b {b:g} V",
                  f"alter vdda dc = {'$vdd_value' if present else 0}",
                  f"alter rdda = {'1e-3' if present else '1e6'}",
                  f"alter ven dc = {'$vccd_value' if enabled else 0}",
                  f"alter vhold dc = {'$vccd_value' if held else 0}",
                  f"alter vfs dc = {'$vccd_value' if failsafe else 0}",
                  f"alter vcan dc = {'$vccd_value' if iso else 0}",
                  f"alter va dc = {a:g}", f"alter vb dc = {b:g}",
                  "op", f"write {raw} all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--cell", default="cusp_receiver")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise OverstressError(f"missing {path}")
    devices = mosfets(subcircuits(Path(args.netlist).read_text()), args.cell, "xdut", PORTS)
    if not devices:
        raise OverstressError(f"{args.cell} holds no MOSFET")

    raws = [f"case{n}.raw" for n in range(len(cases()))]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "overstress.sp").write_text(deck(args.header, args.netlist, raws))
    result = subprocess.run(["ngspice", "-b", "overstress.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "overstress.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|aborted|singular", result.stdout + result.stderr, re.MULTILINE):
        raise OverstressError(f"ngspice failed, see {folder / 'overstress.log'}")

    everything, past = [], []
    with open(folder / "overstress.txt", "w") as record:
        for (state, *_, a, b), raw in zip(cases(), raws):
            found = stresses(devices, read_raw(folder / raw))
            everything += found
            for name, kind, gate, drain_source in violations(found):
                past.append(name)
                record.write(f"{state}, a {a:g} V, b {b:g} V: {name} ({kind}) gate {gate:.3f} V, "
                             f"drain-source {drain_source:.3f} V\n")
    print(f"devices_checked = {len(devices)}")
    print(f"device_overstress = {len(past)}")
    print(f"thick_gate_max_v = {worst(everything, 'thick', 2):.3f}")
    print(f"thick_drain_source_max_v = {worst(everything, 'thick', 3):.3f}")
    print(f"thin_max_v = {max(worst(everything, 'thin', 2), worst(everything, 'thin', 3)):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OverstressError as error:
        print(f"overstress: {error}", file=sys.stderr)
        sys.exit(1)
