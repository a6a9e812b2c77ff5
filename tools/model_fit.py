#!/usr/bin/env python3
"""Fit the receiver's Verilog-A model from block simulations at one corner and
compare its propagation delay with the transistors' on the delay bench's drive,
and its thresholds with the transistors' settled thresholds in each mode."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
OSDI = ROOT / "build" / "model" / "cusp_receiver.osdi"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# inner nets of the core inside the receiver, as extracted and as drawn in the schematic
PROBES = {
    "extracted": {
        "inp": "xdut.xcore_inp", "inn": "xdut.xcore_inn",
        "d1p": "xdut.xcore_xpreamp_d1p", "d1n": "xdut.xcore_xpreamp_d1n",
        "outp": "xdut.xcore_outp", "outn": "xdut.xcore_outn",
        "co": "xdut.xcore_xcomparator_co",
    },
    "schematic": {
        "inp": "xdut.xcore.inp", "inn": "xdut.xcore.inn",
        "d1p": "xdut.xcore.xpreamp.d1p", "d1n": "xdut.xcore.xpreamp.d1n",
        "outp": "xdut.xcore.outp", "outn": "xdut.xcore.outn",
        "co": "xdut.xcore.xcomparator.co",
    },
}

OP_NAMES = ("v(vdda)", "v(vcm)", "inp", "inn", "stage1", "stage2", "comparator", "v(bus_current)")
OP_TAGS = ("balanced", "common -2", "common 7", "difference 0.5", "difference -0.5",
           "difference 1.5", "difference -1.5", "feedback high", "feedback low")
# steepness of the decision after the comparator, two inverters and a nor
GAIN_INVERTERS = 50.0
# mode: (fs, can) pin levels
MODES = {"standard": (0, 0), "failsafe": (1, 0), "iso11898": (0, 1)}
# the step's edges, rising at 10 ns and falling at 50 ns
EDGE_STARTS = (5e-9, 45e-9)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def read_ops(text):
    """Operating points printed under 'fit TAG' lines, as {tag: {name: value}}."""
    ops = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("fit "):
            current = line[4:].strip()
            if current in ops:
                raise FitError(f"operating point '{current}' printed twice")
            ops[current] = {}
            continue
        if current is None or " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name not in OP_NAMES:
            continue
        if not re.fullmatch(NUMBER, value.strip()):
            raise FitError(f"unreadable value for {name} at '{current}': {value!r}")
        ops[current][name] = float(value)
    for tag in OP_TAGS:
        if tag not in ops:
            raise FitError(f"operating point '{tag}' missing")
        missing = [name for name in OP_NAMES if name not in ops[tag]]
        if missing:
            raise FitError(f"operating point '{tag}' lacks {', '.join(missing)}")
    return ops


def read_columns(path, count, complex_values=False):
    """Columns of an ngspice wrdata file: a scale and count vectors."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"unreadable {path}: {error}") from error
    width = 3 if complex_values else 2
    if data.shape[1] != width * count or data.shape[0] < 3:
        raise FitError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not a number")
    scale = data[:, 0]
    if complex_values:
        vectors = [data[:, width * i + 1] + 1j * data[:, width * i + 2] for i in range(count)]
    else:
        vectors = [data[:, width * i + 1] for i in range(count)]
    return scale, vectors


def fit_pole(frequency, response):
    """Gain and time constant of a one-pole fit: the gain from the lowest
    frequency, the time constant from the phase where it lies between 1 and 20
    degrees, so that a distributed RC is given its Elmore delay."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    gain = response[0].real
    if gain == 0 or abs(response[0].imag) > 0.05 * abs(gain):
        raise FitError("the lowest frequency is not inside the passband")
    lag = -np.angle(response / gain)
    window = (lag > math.radians(1)) & (lag < math.radians(20))
    if np.count_nonzero(window) < 2:
        raise FitError("too few points between 1 and 20 degrees of phase lag")
    tau = np.median(np.tan(lag[window]) / (2 * math.pi * frequency[window]))
    return float(gain), float(tau)


def crossings(time, value, level, direction):
    """Times at which value passes level, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if direction > 0:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise FitError(f"no {what} after {start * 1e9:.1f} ns")
    return float(later[0])


def edge_times(time, value, level):
    """The step's rising and falling crossings of level."""
    return (first_after(crossings(time, value, level, 1), EDGE_STARTS[0], "rising crossing"),
            first_after(crossings(time, value, level, -1), EDGE_STARTS[1], "falling crossing"))


def pole_response(time, target, tau):
    """A one-pole stage driven by a piecewise-linear target, from rest."""
    output = np.empty_like(target)
    output[0] = target[0]
    for k in range(len(time) - 1):
        step = time[k + 1] - time[k]
        slope = (target[k + 1] - target[k]) / step
        decay = math.exp(-step / tau)
        output[k + 1] = (target[k + 1] - slope * tau
                         + (output[k] - target[k] + slope * tau) * decay)
    return output


def fit_slewing_pole(time, target, reference, level=0.0):
    """Time constant at which a one-pole stage driven by target crosses level,
    on average over the step's two edges, when the transistors' output did."""
    time = np.asarray(time, dtype=float)
    target = np.asarray(target, dtype=float)

    def lateness(tau):
        output = pole_response(time, target, tau)
        try:
            crossed = edge_times(time, output, level)
        except FitError:
            return math.inf
        return float(np.mean(np.array(crossed) - np.array(reference)))

    low, high = 1e-12, 1e-7
    if lateness(low) > 0 or lateness(high) < 0:
        raise FitError("no time constant reproduces the step's crossings")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if lateness(middle) > 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def edge_time(time, value, low, high):
    """Mean 10-90% transition time of value between the levels low and high, over every full edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if high <= low:
        raise FitError("edge levels out of order")
    lower, upper = low + 0.1 * (high - low), low + 0.9 * (high - low)
    spans = []
    for direction, start, stop in ((1, lower, upper), (-1, upper, lower)):
        begins = crossings(time, value, start, direction)
        ends = crossings(time, value, stop, direction)
        for begin in begins:
            later = ends[ends > begin]
            if later.size:
                spans.append(later[0] - begin)
    if not spans:
        raise FitError("no full edge between 10% and 90%")
    return float(np.mean(spans))


def fit_output_gain(time, shifter, reference):
    """Steepness of the output stage after its pole that gives the transistors' 10-90% edge."""
    def edge(gain):
        try:
            return edge_time(time, 0.5 + 0.5 * np.tanh(gain * shifter), 0.0, 1.0)
        except FitError:
            return math.inf

    low, high = 1.0, 1e4
    if edge(low) < reference or edge(high) > reference:
        raise FitError("no output gain reproduces the transistors' edge")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if edge(middle) > reference:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_parameters(ops, ac, step, vccd, vbus=2.5):
    """Model parameters from the operating points, the open-loop AC run and the
    closed-loop step, as {name: value}."""
    balanced = ops["balanced"]
    vdd = balanced["v(vdda)"]

    def din(tag):
        return ops[tag]["inp"] - ops[tag]["inn"]

    # network
    k_difference = din("difference 0.5") - din("difference -0.5")
    k_common = (din("common 7") - din("common -2")) / 9.0
    k_a = k_difference + k_common / 2
    k_b = k_difference - k_common / 2
    vcm_ratio = balanced["v(vcm)"] / vdd
    current_low = ops["common -2"]["v(bus_current)"]
    current_high = ops["common 7"]["v(bus_current)"]
    if current_high <= current_low:
        raise FitError("bus current does not rise with the bus voltage")
    r_bus = 9.0 / (current_high - current_low)
    v_bus_open = 7.0 - current_high * r_bus
    k_feedback = (din("feedback high") - din("feedback low")) / (2 * vdd)
    if k_difference <= 0 or k_feedback <= 0:
        raise FitError(f"network gain {k_difference:g} or feedback {k_feedback:g} not positive")

    # network and stage 1, small signal at balance
    frequency, (network, first, second, decision) = ac["balanced"]
    k_ac, tau_network = fit_pole(frequency, network)
    gain1, tau1_balanced = fit_pole(frequency, first / network)
    gain2 = fit_pole(frequency, second / first)[0]
    gain_comparator = fit_pole(frequency, decision / second)[0]
    for name, gain in (("network", k_ac), ("stage 1", gain1), ("stage 2", gain2),
                       ("comparator", gain_comparator)):
        if gain <= 0:
            raise FitError(f"{name} gain {gain:g} is not positive")

    # stage 1's own pole with stage 2 in its limit; the rest of the balanced
    # pole is stage 2's miller charge, which limits with it
    frequency, (network, first) = ac["stage1"]
    tau1 = fit_pole(frequency, first / network)[1]
    miller1 = max(tau1_balanced - tau1, 0.0) / gain2

    # limits, from the saturated operating points
    limit1 = (ops["difference 1.5"]["stage1"] - ops["difference -1.5"]["stage1"]) / 2
    limit2 = (ops["difference 1.5"]["stage2"] - ops["difference -1.5"]["stage2"]) / 2
    if limit1 <= 0 or limit2 <= 0:
        raise FitError("preamp limits are not positive")

    # offset, referred to the network's output
    network_model = (k_a - k_b) * (vbus - vcm_ratio * vdd)
    offset = network_model - balanced["stage2"] / (gain1 * gain2)

    # stage 2, the comparator and the output stage slew, so their poles come
    # from the closed-loop step, each driven by the transistors' own input
    time, (first, second, comparator, ro, supply) = step
    swing = vdd / 2
    trip = balanced["comparator"]
    tau2 = fit_slewing_pole(time, limit2 * np.tanh(gain2 * first / limit2),
                            edge_times(time, second, 0.0))
    tau_comparator = fit_slewing_pole(
        time, trip + swing * np.tanh(gain_comparator * second / swing),
        edge_times(time, comparator, trip), level=trip)
    decision = np.tanh(GAIN_INVERTERS * (comparator - trip) / swing)
    tau_output = fit_slewing_pole(time, decision, edge_times(time, ro, vccd / 2))

    # the output pole sets the delay; a steep stage behind it gives ro the transistors' edge
    gain_output = fit_output_gain(time, pole_response(time, decision, tau_output),
                                  edge_time(time, ro, 0.0, vccd))
    i_active = float(np.mean(supply[time > 80e-9]))

    return {
        "k_a": k_a, "k_b": k_b, "vcm_ratio": vcm_ratio, "r_bus": r_bus,
        "v_bus_open": v_bus_open, "k_feedback": k_feedback, "tau_network": tau_network,
        "offset": offset, "gain1": gain1, "limit1": limit1, "tau1": tau1,
        "miller1": miller1, "gain2": gain2, "limit2": limit2, "tau2": tau2,
        "gain_comparator": gain_comparator, "tau_comparator": tau_comparator,
        "gain_inverters": GAIN_INVERTERS, "tau_output": tau_output, "gain_output": gain_output,
        "i_active": i_active,
    }


def model_card(parameters, name="rx"):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} cusp_receiver_model {values}\n"


def read_measures(text, names):
    """Values of .meas results printed as 'name = value'; a failed measure fails."""
    values = {}
    for name in names:
        if re.search(rf"^\s*meas\S*\s+\S+\s+{name}\b.*failed", text, re.MULTILINE | re.IGNORECASE):
            raise FitError(f"measure {name} failed")
        # a control block's run evaluates the deck's measures a second time
        found = {float(value) for value in
                 re.findall(rf"^\s*{name}\s*=\s*({NUMBER})", text, re.MULTILINE)}
        if len(found) != 1:
            raise FitError(f"measure {name} gave {len(found)} different values")
        values[name] = found.pop()
    return values


def delay_error(transistor, model):
    """Largest relative delay error in percent over matching runs and edges."""
    if set(transistor) != set(model) or not transistor:
        raise FitError("transistor and model runs differ")
    worst = 0.0
    for key in transistor:
        for edge in ("tplh", "tphl"):
            reference = transistor[key][edge]
            if reference <= 0 or model[key][edge] <= 0:
                raise FitError(f"{edge} at {key} is not positive")
            worst = max(worst, abs(model[key][edge] - reference) / reference * 100)
    return worst


def thresholds(time, difference, ro, vccd):
    """Bus difference at ro's rising and falling crossings of its middle."""
    rising = crossings(time, ro, vccd / 2, 1)
    falling = crossings(time, ro, vccd / 2, -1)
    if rising.size != 1 or falling.size != 1:
        raise FitError(f"ro crossed {rising.size} times up and {falling.size} times down")
    return (float(np.interp(rising[0], time, difference)),
            float(np.interp(falling[0], time, difference)))


def run_ngspice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FitError(f"ngspice failed on {deck.name}, see {log}")
    return result.stdout


def probe_lines(netlist):
    text = Path(netlist).read_text()
    flavour = "extracted" if "xpreamp_d1p" in text.lower() else "schematic"
    net = PROBES[flavour]
    return flavour, (
        f"Binp inp 0 v=v({net['inp']})\n"
        f"Binn inn 0 v=v({net['inn']})\n"
        f"Bstage1 stage1 0 v=v({net['d1n']})-v({net['d1p']})\n"
        f"Bstage2 stage2 0 v=v({net['outp']})-v({net['outn']})\n"
        f"Bcomparator comparator 0 v=v({net['co']})\n")


def includes(*paths):
    return "".join(f".include {Path(path).resolve()}\n" for path in paths)


def square_deck(title, head, dut, vcm, record):
    return (f"{title}\n{head}"
            f".param vcm={vcm} rate_mbps=25\n.param bit={{1u/rate_mbps}} tstart=1.5u\n"
            + includes(BENCH / "bus_square.inc") + dut
            + ".tran 0.1n {tstart+6*bit}\n.save v(ab) v(ro)\n"
            # quit, or batch mode runs a deck with .meas lines a second time
            f".control\nrun\nwrdata {record} v(ab) v(ro)\nquit\n.endc\n.end\n")


def step_deck(head, card):
    # the drive of model_step.inc, on the model with the transistors' load
    return ("cusp-receiver model step\n" + head + card
            + "Vdda vdda 0 {vdd}\nVccd vccd 0 {vccd}\nVen en 0 {vccd}\nVhold hold 0 0\n"
            "Vdata data 0 pwl(0 -1 10n -1 12n 1 50n 1 52n -1)\n"
            "Ba a_src 0 v=2.5+0.75*v(data)\nBb b_src 0 v=2.5-0.75*v(data)\n"
            "Ra a_src a 50\nRb b_src b 50\n"
            "Nrx a b ro en 0 0 hold vdda vccd 0 rx\nXload ro vccd 0 bench_load\n"
            ".control\ntran 5p 90n\nwrdata step_model.txt v(ro)\n.endc\n.end\n")


def ramp_deck(head, card, mode="standard", center=0.0):
    # 250 mV each way about center over 20 us, so the model's delay moves a threshold by 0.3 mV
    fs, can = MODES[mode]
    return ("cusp-receiver model thresholds, slow triangle\n" + head + card
            + "Vdda vdda 0 {vdd}\nVccd vccd 0 {vccd}\nVen en 0 {vccd}\nVhold hold 0 0\n"
            f"Vfs fs 0 {{{fs}*vccd}}\nVcan can 0 {{{can}*vccd}}\n"
            f"Vdiff diff 0 pwl(0 {center - 0.25:g} 1u {center - 0.25:g} 21u {center + 0.25:g} 41u {center - 0.25:g})\n"
            "Ba a 0 v=2.5+v(diff)/2\nBb b 0 v=2.5-v(diff)/2\n"
            "Nrx a b ro en fs can hold vdda vccd 0 rx\n"
            f".control\ntran 5n 41u\nwrdata ramp_{mode}.txt v(diff) v(ro)\n.endc\n.end\n")


def settled_deck(head, probes, mode):
    """The threshold bench's settled sweep on the transistors at 2.5 V common mode, in one mode."""
    fs, can = MODES[mode]
    return (f"cusp-receiver settled thresholds, {mode}\n" + head
            + f".param vcm=2.5 fs={fs} can={can}\n" + includes(BENCH / "sweep.inc")
            + "Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver\nXload ro vccd 0 bench_load\n"
            "Bdecide decide 0 v=v(ro)/v(vccd)\n"
            f"Bnet dnet 0 v=v({probes['inp']})-v({probes['inn']})\n"
            ".save v(ab) v(diff) v(decide) v(dnet)\n"
            ".control\nset temperatures = ( 999 )\n.endc\n"
            + includes(BENCH / "settled.inc") + ".end\n")


def mode_shifts(transistor, vdd):
    """Each mode's move of the thresholds' middle from the standard mode's, per volt of vdda."""
    if "standard" not in transistor:
        raise FitError("no standard-mode thresholds to refer the modes to")
    middle = {mode: (rise + fall) / 2 for mode, (rise, fall) in transistor.items()}
    return {mode: (middle[mode] - middle["standard"]) / vdd for mode in transistor if mode != "standard"}


def threshold_error(transistor, model):
    """Largest difference between the model's and the transistors' thresholds over modes and edges."""
    if set(transistor) != set(model) or not transistor:
        raise FitError("transistor and model modes differ")
    return max(abs(m - t) for mode in transistor for m, t in zip(model[mode], transistor[mode]))


def prepare(folder, header, netlist):
    """A run folder with its own start-up file, once every input is there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FitError(f"missing {path}")
    if not OSDI.is_file():
        raise FitError(f"missing {OSDI}: run make model")
    (folder / ".spiceinit").write_text(SPICEINIT + f"osdi {OSDI}\n")
    return folder


def fit_model(header, netlist, folder, vccd):
    """Fit the model at the header's corner; returns its .model card."""
    flavour, probes = probe_lines(netlist)
    cells = includes(header, netlist, BENCH / "common.inc")
    text = run_ngspice("cusp-receiver model fit, open loop\n" + cells + probes
                       + includes(BENCH / "model_blocks.inc") + ".end\n", "fit_blocks", folder)
    ops = read_ops(text)
    ac = {"balanced": read_columns(folder / "fit_ac_balanced.txt", 4, complex_values=True),
          "stage1": read_columns(folder / "fit_ac_stage1.txt", 2, complex_values=True)}
    run_ngspice("cusp-receiver model fit, closed-loop step\n" + cells + probes
                + includes(BENCH / "model_step.inc") + ".end\n", "fit_step", folder)
    step = read_columns(folder / "fit_step.txt", 5)
    card = model_card(fit_parameters(ops, ac, step, vccd))
    (folder / "model_card.spice").write_text(f"* fitted on the {flavour} core\n" + card)
    return card


def compare_delays(args, folder, card, cells):
    """The model's delays and RO edge against the transistors', and its standard-mode thresholds."""
    transistor, model = {}, {}
    for vcm in args.vcm:
        key = f"vcm {vcm:g}"
        dut = ("Vref vref 0 {vdd}\nXiref ibias vref 0 bench_iref\n"
               "Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver\n")
        output = run_ngspice(square_deck("cusp-receiver delay, transistors", cells, dut, vcm,
                                         f"square_transistors_{vcm:g}.txt"),
                             f"delay_transistors_{vcm:g}", folder)
        transistor[key] = read_measures(output, ("tplh", "tphl"))
        dut = card + "Nrx a b ro en fs can hold vdda vccd 0 rx\n"
        output = run_ngspice(square_deck("cusp-receiver delay, model", cells, dut, vcm,
                                         f"square_model_{vcm:g}.txt"),
                             f"delay_model_{vcm:g}", folder)
        model[key] = read_measures(output, ("tplh", "tphl"))

    # ro's edge on the fit's step, transistors and model
    time, columns = read_columns(folder / "fit_step.txt", 5)
    transistor_edge = edge_time(time, columns[3], 0.0, args.vccd)
    run_ngspice(step_deck(cells, card), "step_model", folder)
    time, (ro,) = read_columns(folder / "step_model.txt", 1)
    model_edge = edge_time(time, ro, 0.0, args.vccd)

    # the model's own thresholds
    run_ngspice(ramp_deck(includes(args.header), card), "ramp_standard", folder)
    time, (difference, ro) = read_columns(folder / "ramp_standard.txt", 2)
    rising, falling = thresholds(time, difference, ro, args.vccd)

    with open(folder / "model_delays.txt", "w") as record:
        for key in transistor:
            record.write(f"{key} transistors {transistor[key]['tplh']:.4e} {transistor[key]['tphl']:.4e}"
                         f" model {model[key]['tplh']:.4e} {model[key]['tphl']:.4e}\n")
    print(f"delay_error_pct = {delay_error(transistor, model):.2f}")
    print(f"model_delay_ns = {max(max(v.values()) for v in model.values()) * 1e9:.3f}")
    print(f"transistor_delay_ns = {max(max(v.values()) for v in transistor.values()) * 1e9:.3f}")
    print(f"model_edge_ns = {model_edge * 1e9:.4f}")
    print(f"transistor_edge_ns = {transistor_edge * 1e9:.4f}")
    print(f"model_hysteresis_mv = {(rising - falling) * 1e3:.2f}")
    print(f"model_offset_mv = {(rising + falling) / 2 * 1e3:.2f}")


def compare_modes(args, folder, card, cells):
    """Each mode's shift fitted from the transistors' settled thresholds, and the model's thresholds beside them."""
    flavour, _ = probe_lines(args.netlist)
    transistor_thresholds = {}
    for mode in MODES:
        output = run_ngspice(settled_deck(cells, PROBES[flavour], mode), f"settled_{mode}", folder)
        found = read_measures(output, ("vth_rise_mv", "vth_fall_mv"))
        transistor_thresholds[mode] = (found["vth_rise_mv"] / 1e3, found["vth_fall_mv"] / 1e3)
    shifts = mode_shifts(transistor_thresholds, args.vdd)
    card = card.rstrip("\n") + f" shift_failsafe={shifts['failsafe']:.6g} shift_iso={shifts['iso11898']:.6g}\n"
    (folder / "model_card.spice").write_text(f"* fitted on the {flavour} core\n" + card)

    model_thresholds = {}
    for mode in MODES:
        rise, fall = transistor_thresholds[mode]
        run_ngspice(ramp_deck(includes(args.header), card, mode, round((rise + fall) / 2, 3)), f"ramp_{mode}", folder)
        time, (difference, ro) = read_columns(folder / f"ramp_{mode}.txt", 2)
        model_thresholds[mode] = thresholds(time, difference, ro, args.vccd)

    for mode in MODES:
        for edge, transistor_value, model_value in zip(("rise", "fall"), transistor_thresholds[mode], model_thresholds[mode]):
            print(f"{mode}_{edge}_transistors_mv = {transistor_value * 1e3:.2f}")
            print(f"{mode}_{edge}_model_mv = {model_value * 1e3:.2f}")
    print(f"failsafe_shift_mv_per_v = {shifts['failsafe'] * 1e3:.3f}")
    print(f"iso11898_shift_mv_per_v = {shifts['iso11898'] * 1e3:.3f}")
    print(f"mode_threshold_error_mv = {threshold_error(transistor_thresholds, model_thresholds) * 1e3:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vccd", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vcm", type=float, nargs="+", default=[-2.0, 7.0])
    parser.add_argument("--modes", action="store_true",
                        help="compare thresholds in the three modes instead of delays")
    args = parser.parse_args(argv)

    folder = prepare(args.dir, args.header, args.netlist)
    card = fit_model(args.header, args.netlist, folder, args.vccd)
    cells = includes(args.header, args.netlist, BENCH / "common.inc")
    if args.modes:
        compare_modes(args, folder, card, cells)
    else:
        compare_delays(args, folder, card, cells)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
