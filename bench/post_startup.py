# SHIM power-up settling

import argparse

from shim_measure import MeasureError, TOP_CODE, read_wrdata, report, run_file, settle_time

SETTLE_BAND_LSB = 0.5


def compute():
    parser = argparse.ArgumentParser(description="Time from power-up until the output holds within 0.5 LSB")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR, starting at t = 0")
    parser.add_argument("--levels", required=True,
                        help="wrdata file of settled outputs at full supply (code, then output), codes 0, 255 and the held code in that order")
    parser.add_argument("--time", default="time", help="time column (default time)")
    parser.add_argument("--out", default="v(vout)", help="output column (default v(vout))")
    args = parser.parse_args()

    # reference levels from operating points at full supply
    levels = read_wrdata(run_file(args.levels))
    codes = [round(code) for code in levels.columns[0]]
    if len(codes) != 3 or codes[:2] != [0, TOP_CODE]:
        raise MeasureError(f"{args.levels}: expected codes 0, {TOP_CODE} and the held code, found {codes}")
    if len(levels.columns) != 2:
        raise MeasureError(f"{args.levels}: expected two columns, code and output")
    v0, v255, vfinal = levels.columns[1]
    lsb = (v255 - v0) / TOP_CODE
    if lsb <= 0:
        raise MeasureError(f"LSB is not positive ({lsb:g} V)")

    table = read_wrdata(run_file(args.file))
    seconds = settle_time(table[args.time], table[args.out], 0.0, vfinal, SETTLE_BAND_LSB * lsb)
    return {"settle_us": seconds * 1e6, "lsb_mv": lsb * 1e3}


report(compute)
