# SHIM supply rejection

import argparse
import math
import sys

from shim_measure import MeasureError, TOP_CODE, read_wrdata, report, run_file

CODES = (0, TOP_CODE)
COLUMNS = ("vdd_dc", "pin_dc", "vout_re", "vout_im", "vdd_re", "vdd_im", "pin_re", "pin_im", "source_re", "source_im")


def code_figures(row):
    """Supply gain in dB, pin room in V and source output resistance in ohm of one code's row."""
    supply = complex(row["vdd_re"], row["vdd_im"])
    if supply == 0:
        raise MeasureError("the supply carries no AC")
    gain = abs(complex(row["vout_re"], row["vout_im"]) / supply)
    if gain == 0:
        raise MeasureError("vout carries no AC")

    # source admittance from its current against the AC across it
    across = supply - complex(row["pin_re"], row["pin_im"])
    if across == 0:
        raise MeasureError("the reference source carries no AC across it")
    conductance = (complex(row["source_re"], row["source_im"]) / across).real
    if conductance <= 0:
        raise MeasureError(f"the reference source's output conductance is not positive ({conductance:g} S)")

    return 20 * math.log10(gain), row["vdd_dc"] - row["pin_dc"], 1 / conductance


def compute():
    parser = argparse.ArgumentParser(description="Worst supply rejection at 1 kHz, least room below vdd at the iref pin "
                                                 "and least output resistance of the reference source, codes 0 and 255")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR, one row a code")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    columns = [table[name] for name in COLUMNS]
    codes = [round(code) for code in table["code"]]
    if sorted(codes) != sorted(CODES):
        raise MeasureError(f"{args.file}: expected codes 0 and {TOP_CODE} once each, found {codes}")

    # figures of each code, then the worse of the two
    results = {}
    for index, code in enumerate(codes):
        results[code] = code_figures({name: column[index] for name, column in zip(COLUMNS, columns)})
    worst = max(CODES, key=lambda code: results[code][0])
    print(f"worst supply rejection at code {worst}", file=sys.stderr)

    figures = {}
    for code in CODES:
        figures[f"psrr_{code}_db"] = results[code][0]
    figures["psrr_db"] = results[worst][0]
    figures["pin_room_mv"] = min(results[code][1] for code in CODES) * 1e3
    figures["source_rout_mohm"] = min(results[code][2] for code in CODES) / 1e6
    return figures


report(compute)
