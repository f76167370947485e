# SHIM switch overlap and carry excursion

import argparse
import sys

from shim_measure import (MeasureError, decode_updates, end_point_lsb, find_update, largest_drop, read_wrdata,
                          report, run_file, switch_overlap, switch_pairs, wrong_way_excursion)
TIME_TOLERANCE = 1e-15


def compute():
    parser = argparse.ArgumentParser(description="Switch overlap, vdrv sag and wrong-way excursion at the carry")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR with the switch pairs and vdrv")
    parser.add_argument("--steps", default="settling.dat", help="wrdata file with vout, clock and code bits")
    parser.add_argument("--out", default="v(vout)", help="output column of the steps file")
    parser.add_argument("--clk", default="v(clk)", help="clock column of the steps file")
    parser.add_argument("--bit", default="v(code{})", help="code bit columns, {} is the bit number")
    parser.add_argument("--supply", default="vdrv", help="driver supply column of the switch file")
    args = parser.parse_args()

    steps = read_wrdata(run_file(args.steps))
    switching = read_wrdata(run_file(args.file))
    time = steps["time"]
    if len(switching["time"]) != len(time) or \
            any(abs(a - b) > TIME_TOLERANCE for a, b in zip(switching["time"], time)):
        raise MeasureError("the two files do not share one time axis")

    # read the updates and the LSB
    vout = steps[args.out]
    bits = [steps[args.bit.format(n)] for n in range(7, -1, -1)]
    updates = decode_updates(time, vout, steps[args.clk], bits)
    if len(updates) < 2:
        raise MeasureError("the record holds fewer than two updates")
    lsb = end_point_lsb(updates)

    # excursion against the step on the carry
    carry = find_update(updates, 127, 128)
    before = updates[carry - 1]
    excursion = wrong_way_excursion(vout, before.last_index, updates[carry].last_index, before.settled, 1)

    # both switches of a pair below threshold, from the first update on
    pairs = switch_pairs(switching, args.file)
    first = next(k for k, t in enumerate(time) if t >= updates[0].time)
    overlap, pair, index = switch_overlap(pairs, first)
    print(f"smallest overdrive: pair {pair} at {time[index] * 1e9:.2f} ns", file=sys.stderr)

    # sag of the drivers' supply after each update
    supply = switching[args.supply]
    sags = [largest_drop(supply, previous.last_index, update.last_index)
            for previous, update in zip(updates, updates[1:])]

    return {
        "switch_overlap_mv": overlap * 1e3,
        "carry_excursion_lsb": excursion / lsb,
        "vdrv_sag_mv": max(sags) * 1e3,
        "vdrv_carry_sag_mv": sags[carry - 1] * 1e3,
    }


report(compute)
