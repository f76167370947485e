# SHIM saturation margins

import argparse
import sys

from make_margins import probed_devices
from shim_measure import MeasureError, TOP_CODE, read_wrdata, report, run_file

# the switch that carries the cell's current at each end code
ON_SWITCH = {0: "cell_switch_dump", TOP_CODE: "cell_switch_out"}
CELL = ["cell_unit", "cell_cascode"]
OUTPUT = "amp_xout"


def smallest(margins, names):
    """(value, name, code) of the smallest margin among names over every code."""
    return min((margins[code][name], name, code) for code in margins for name in names)


def compute():
    parser = argparse.ArgumentParser(description="Smallest Vds - Vdsat of the cell devices and of every probed "
                                                 "bias and amplifier MOS at codes 0 and 255")
    parser.add_argument("files", nargs="+", help="wrdata files in $SIGNOFF_DIR written by bench/margins.ctl")
    args = parser.parse_args()

    expected = {vector for vector, _, _ in probed_devices()}

    # read one row of margins for each end code
    margins = {}
    for name in args.files:
        table = read_wrdata(run_file(name))
        if len(table.columns[0]) != 1:
            raise MeasureError(f"{name}: expected one row, found {len(table.columns[0])}")
        code = round(table.columns[0][0])
        if code not in ON_SWITCH or code in margins:
            raise MeasureError(f"{name}: code {code} is not a new end code (0 or {TOP_CODE})")
        found = set(table.names[1:])
        if found != expected:
            missing, extra = sorted(expected - found), sorted(found - expected)
            raise MeasureError(f"{name}: probes differ from the cells (missing {missing}, extra {extra}); "
                               "run bench/make_margins.py")
        margins[code] = {vector: table[vector][0] for vector in table.names[1:]}
    if set(margins) != set(ON_SWITCH):
        raise MeasureError(f"expected margins at codes 0 and {TOP_CODE}, found {sorted(margins)}")

    # cell devices, with the switch that is on at each code
    cell = min(min(margins[code][name] for name in CELL + [ON_SWITCH[code]]) for code in margins)
    blocks = sorted(vector for vector in expected if vector.startswith(("bias_", "amp_")))
    block_value, block_name, block_code = smallest(margins, blocks)
    print(f"smallest bias or amplifier margin: {block_name} at code {block_code}", file=sys.stderr)

    return {
        "unit_margin_mv": smallest(margins, ["cell_unit"])[0],
        "cascode_margin_mv": smallest(margins, ["cell_cascode"])[0],
        "switch_margin_mv": min(margins[code][ON_SWITCH[code]] for code in margins),
        "cell_margin_mv": cell,
        "bias_margin_mv": block_value,
        "output_margin_255_mv": margins[TOP_CODE][OUTPUT],
    }


report(compute)
