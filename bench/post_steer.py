# SHIM switch overlap of the steering row

import argparse
import sys

from shim_measure import MeasureError, largest_drop, read_wrdata, report, run_file, switch_overlap

PAIR_COLUMNS = ("sp_{}", "sn_{}", "cell_{}", "vth_out_{}", "vth_dump_{}")


def compute():
    parser = argparse.ArgumentParser(description="Switch overlap of each pair and vdrv sag through a carry of the steering row")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR with the switching pairs and vdrv")
    parser.add_argument("--supply", default="vdrv", help="driver supply column")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    names = [name[len("sp_"):] for name in table.names if name.startswith("sp_")]
    if not names:
        raise MeasureError(f"{args.file} holds no switch pair")

    # judge every pair on its own, then all together
    figures = {}
    pairs = {}
    for name in names:
        missing = [column.format(name) for column in PAIR_COLUMNS if column.format(name) not in table.names]
        if missing:
            raise MeasureError(f"{args.file}: pair {name} lacks {' '.join(missing)}")
        pairs[name] = tuple(table[column.format(name)] for column in PAIR_COLUMNS)
        figures[f"overlap_{name}_mv"] = switch_overlap({name: pairs[name]}, 0)[0] * 1e3
    overlap, pair, index = switch_overlap(pairs, 0)
    print(f"smallest overdrive: pair {pair} at {table['time'][index] * 1e9:.2f} ns", file=sys.stderr)

    supply = table[args.supply]
    return {"switch_overlap_mv": overlap * 1e3, **figures,
            "vdrv_sag_mv": largest_drop(supply, 0, len(supply) - 1) * 1e3}


report(compute)
