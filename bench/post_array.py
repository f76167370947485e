# SHIM array cell errors

import argparse
import sys

from shim_measure import MeasureError, read_wrdata, report, run_file

UNARY = [f"c{k}" for k in range(1, 16)]
BINARY = {"cb0": 1, "cb1": 2, "cb2": 4, "cb3": 8}
UNITS = 16 * len(UNARY) + sum(BINARY.values())


def cell_errors(currents):
    """Each cell's current against its unit count times the mean unit current, in LSB of that mean."""
    missing = [name for name in [*UNARY, *BINARY] if name not in currents]
    if missing:
        raise MeasureError(f"no current for {' '.join(missing)}")
    for name, value in currents.items():
        if not value > 0:
            raise MeasureError(f"{name} sinks no current ({value:g} A)")

    unit = sum(currents.values()) / UNITS
    weights = {name: 16 for name in UNARY} | BINARY
    return unit, {name: currents[name] / unit - weights[name] for name in weights}


def compute():
    parser = argparse.ArgumentParser(description="Unary and binary cell errors of the array at a fixed drain level")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR with the current of each drain's ammeter")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    currents = {}
    for name in [*UNARY, *BINARY]:
        column = table[f"i(v{name})"]
        if len(column) != 1:
            raise MeasureError(f"{args.file}: expected one operating point, found {len(column)} rows")
        currents[name] = column[0]

    unit, errors = cell_errors(currents)
    unary = max(UNARY, key=lambda name: abs(errors[name]))
    binary = max(BINARY, key=lambda name: abs(errors[name]))
    print(f"post_array.py: worst unary cell {unary}, worst binary cell {binary}", file=sys.stderr)
    figures = {
        "unit_current_ua": unit * 1e6,
        "unary_error_lsb": abs(errors[unary]),
        "binary_error_lsb": abs(errors[binary]),
    }
    return figures | {f"error_{name}_lsb": errors[name] for name in errors}


report(compute)
