# SHIM switch overlap of the steering row

import argparse
import sys

from shim_measure import largest_drop, read_wrdata, report, run_file, switch_overlap, switch_pairs


def compute():
    parser = argparse.ArgumentParser(description="Switch overlap of each pair and vdrv sag through a carry of the steering row")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR with the switching pairs and vdrv")
    parser.add_argument("--supply", default="vdrv", help="driver supply column")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    pairs = switch_pairs(table, args.file)

    # judge every pair on its own, then all together
    figures = {f"overlap_{name}_mv": switch_overlap({name: pair}, 0)[0] * 1e3 for name, pair in pairs.items()}
    overlap, pair, index = switch_overlap(pairs, 0)
    print(f"smallest overdrive: pair {pair} at {table['time'][index] * 1e9:.2f} ns", file=sys.stderr)

    supply = table[args.supply]
    return {"switch_overlap_mv": overlap * 1e3, **figures,
            "vdrv_sag_mv": largest_drop(supply, 0, len(supply) - 1) * 1e3}


report(compute)
