# SHIM update steps through the logic

import argparse
import sys

from shim_measure import decode_updates, end_point_lsb, read_wrdata, report, run_file, settle_time, step_verdicts

SETTLE_BAND_LSB = 0.5


def compute():
    parser = argparse.ArgumentParser(description="Wrong steps and 127 to 128 settling of a clocked transient")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--start", type=float, default=None, help="ignore clock edges before this time (s)")
    parser.add_argument("--time", default="time", help="time column (default time)")
    parser.add_argument("--out", default="v(vout)", help="output column (default v(vout))")
    parser.add_argument("--clk", default="v(clk)", help="clock column (default v(clk))")
    parser.add_argument("--bit", default="v(code{})", help="code bit columns, {} is the bit number (default v(code{}))")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    time, vout = table[args.time], table[args.out]
    bits = [table[args.bit.format(n)] for n in range(7, -1, -1)]
    updates = decode_updates(time, vout, table[args.clk], bits, args.start)

    # take the LSB from codes 0 and 255
    lsb = end_point_lsb(updates)

    wrong, details = step_verdicts([u.code for u in updates], [u.settled for u in updates], lsb)
    for before, after, move, right in details:
        if not right:
            print(f"wrong step {before} -> {after}: moved {move:+.3f} LSB", file=sys.stderr)
    figures = {"wrong_steps": wrong, "updates": len(updates), "lsb_mv": lsb * 1e3}

    # time the first 127 to 128 update
    for previous, update in zip(updates, updates[1:]):
        if (previous.code, update.code) == (127, 128):
            end = update.last_index + 1
            seconds = settle_time(time[:end], vout[:end], update.time, update.settled, SETTLE_BAND_LSB * lsb)
            figures["settle_ns"] = seconds * 1e9
            break
    return figures


report(compute)
