#!/usr/bin/env python3
"""Largest change of hysteresis from its 27 C value, in percent."""

import argparse
import math
import sys
from pathlib import Path

REFERENCE_TEMP = 27.0


class DriftError(Exception):
    pass


def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DriftError(f"cannot read {path}: {error}") from error

    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            temp, hysteresis = (float(field) for field in fields)
        except ValueError:
            raise DriftError(f"{path}:{number}: expected 'temp hysteresis_mv', got {line.strip()!r}") from None
        if not (math.isfinite(temp) and math.isfinite(hysteresis)):
            raise DriftError(f"{path}:{number}: value is not finite")
        if temp in table:
            raise DriftError(f"{path}:{number}: temperature {temp:g} C given twice")
        table[temp] = hysteresis
    return table


def drift_pct(table):
    if len(table) < 3:
        raise DriftError(f"need three or more temperatures, got {len(table)}")
    if REFERENCE_TEMP not in table:
        raise DriftError("no entry at 27 C")
    reference = table[REFERENCE_TEMP]
    if reference <= 0:
        raise DriftError(f"hysteresis at 27 C is {reference:g} mV, not positive")
    return max(abs(value - reference) / reference * 100
               for temp, value in table.items() if temp != REFERENCE_TEMP)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="file of 'temp hysteresis_mv' lines")
    args = parser.parse_args(argv)
    try:
        drift = drift_pct(read_table(args.table))
    except DriftError as error:
        print(f"hysteresis_drift: error: {error}", file=sys.stderr)
        return 1
    print(f"hysteresis_drift_pct = {drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
