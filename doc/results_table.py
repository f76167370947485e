# SHIM results table from a sign-off run

import argparse
import csv
import sys
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ss_cold_low_res", "ff_hot", "ff_hot_low_supply_high_res"]


def main():
    parser = argparse.ArgumentParser(description="Rows by corner from a run's values.csv, as a Markdown table")
    parser.add_argument("values", nargs="?", default="build/signoff/shim/spec/values.csv")
    parser.add_argument("--digits", type=int, default=4, help="significant digits")
    args = parser.parse_args()

    # gather each row's value at each place
    table = defaultdict(dict)
    units = {}
    try:
        with open(args.values) as handle:
            for record in csv.DictReader(handle):
                table[record["row"]][record["where"]] = float(record["value"])
                units[record["row"]] = record["unit"]
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"results_table.py: cannot read {args.values} ({error})")
    if not table:
        sys.exit(f"results_table.py: {args.values} holds no rows")

    # one line a row; places other than the five corners go after them
    print("| Row | Unit | " + " | ".join(CORNERS) + " | other points |")
    print("|---|---|" + "---|" * (len(CORNERS) + 1))
    for row, places in table.items():
        cells = [f"{places[c]:.{args.digits}g}" if c in places else "" for c in CORNERS]
        other = "; ".join(f"{where} {value:.{args.digits}g}" for where, value in places.items() if where not in CORNERS)
        print(f"| {row} | {units[row]} | " + " | ".join(cells) + f" | {other} |")


if __name__ == "__main__":
    main()
