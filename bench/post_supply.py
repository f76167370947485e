# SHIM supply current

import argparse

from shim_measure import MeasureError, read_wrdata, report, run_file, window_average


def compute():
    parser = argparse.ArgumentParser(description="Average supply current at codes 0 and 255, and the worse of the two")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR with time and the supply source's current")
    parser.add_argument("--current", default="i(vdd)", help="current column; ngspice counts current into the source's + node")
    parser.add_argument("--code0", nargs=2, type=float, default=[1e-6, 2e-6], metavar=("START", "STOP"),
                        help="averaging window at code 0 (s)")
    parser.add_argument("--code255", nargs=2, type=float, default=[3e-6, 4e-6], metavar=("START", "STOP"),
                        help="averaging window at code 255 (s)")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    time, current = table["time"], table[args.current]

    # a supply delivers current out of its + node, so ngspice reads it negative
    drawn = [-value for value in current]
    code0 = window_average(time, drawn, *args.code0)
    code255 = window_average(time, drawn, *args.code255)
    if min(code0, code255) <= 0:
        raise MeasureError(f"the supply does not deliver current ({code0:g} A, {code255:g} A)")
    return {"idd_0_ma": code0 * 1e3, "idd_255_ma": code255 * 1e3, "idd_ma": max(code0, code255) * 1e3}


report(compute)
