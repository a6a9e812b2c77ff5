#!/usr/bin/env python3
"""Fit the receiver's model at one corner, run it on a long PRBS at 25 Mb/s
and print its data-dependent jitter."""

import argparse
import sys

import numpy as np

import jitter
import model_fit
import prbs
from model_fit import BENCH, FitError, includes, run_ngspice

START_NS = 2000.0
PREFIX_BITS = 50


def prbs_deck(head, card, pattern_file, vcm, amplitude, stop_ns, record):
    return ("cusp-receiver model, long prbs\n" + head + card
            + f".param vcm={vcm} swing={amplitude / 2}\n"
            "Vdda vdda 0 {vdd}\nVccd vccd 0 {vccd}\n"
            "Ven en_src 0 pwl(0 0 20n 0 22n {vccd})\nRen en_src en 50\n"
            "Vhold hold_src 0 pwl(0 {vccd} 1.2u {vccd} 1.202u 0)\nRhold hold_src hold 50\n"
            + includes(pattern_file)
            + "Ba a_src 0 v={vcm}+{swing}*v(data)\nBb b_src 0 v={vcm}-{swing}*v(data)\n"
            "Ra a_src a 50\nRb b_src b 50\nBprobe ab 0 v=v(a)-v(b)\n"
            "Nrx a b ro en fs can hold vdda vccd 0 rx\nXload ro vccd 0 bench_load\n"
            f".control\ntran 0.1n {stop_ns:.0f}n\nwrdata {record} v(ab) v(ro)\n.endc\n.end\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vccd", type=float, required=True)
    parser.add_argument("--vcm", type=float, nargs="+", default=[-2.0, 7.0])
    parser.add_argument("--bits", type=int, default=2032)
    parser.add_argument("--amplitude", type=float, default=0.6, help="bus difference, peak to peak")
    args = parser.parse_args(argv)

    folder = model_fit.prepare(args.dir, args.header, args.netlist)
    card = model_fit.fit_model(args.header, args.netlist, folder, args.vccd)

    pattern = prbs.Pattern(25.0, args.bits, START_NS, PREFIX_BITS, -1)
    pattern_file = folder / "prbs.inc"
    pattern_file.write_text(prbs.format_include(pattern, 2.0, "tools/model_prbs.py"))
    stop_ns = START_NS + (args.bits + 1) * pattern.period_ns
    head = includes(args.header, args.netlist, BENCH / "common.inc")

    spreads = []
    for vcm in args.vcm:
        record = f"prbs_{vcm:g}.txt"
        run_ngspice(prbs_deck(head, card, pattern_file, vcm, args.amplitude, stop_ns, record),
                    f"prbs_{vcm:g}", folder)
        try:
            time, bus, ro = jitter.read_wave(folder / record)
            delays, directions = jitter.edge_delays(time, bus, ro, args.vccd, START_NS * 1e-9)
        except jitter.JitterError as error:
            raise FitError(f"prbs at {vcm:g} V: {error}") from error
        np.savetxt(folder / f"edges_{vcm:g}.txt", np.column_stack([directions, delays * 1e9]),
                   fmt="%+d %.4f", header="direction delay_ns")
        spreads.append((delays.max() - delays.min()) * 1e9)
        print(f"edges_{'low' if vcm < 2.5 else 'high'} = {delays.size}")

    print(f"ddj_ns = {max(spreads):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        print(f"prbs failed: {error}", file=sys.stderr)
        sys.exit(1)
