# SHIM power-up settling

import argparse

from shim_measure import MeasureError, TOP_CODE, read_wrdata, report, run_file, settle_time, window_average

SETTLE_BAND_LSB = 0.5
IDLE_WINDOW_S = 1e-6


def held_run(text):
    code, separator, name = text.partition("=")
    if not separator or not code.isdigit() or not name:
        raise argparse.ArgumentTypeError(f"expected CODE=FILE, got {text!r}")
    return int(code), name


def compute():
    parser = argparse.ArgumentParser(description="Time from power-up until the output holds within 0.5 LSB, "
                                                 "and the idle supply current after it, worst over held codes")
    parser.add_argument("runs", nargs="+", type=held_run, metavar="CODE=FILE",
                        help="wrdata file in $SIGNOFF_DIR of a power-up from t = 0 with CODE held")
    parser.add_argument("--levels", required=True,
                        help="wrdata file of settled outputs at full supply (code, then output), codes 0 and 255 first")
    parser.add_argument("--time", default="time", help="time column (default time)")
    parser.add_argument("--out", default="v(vout)", help="output column (default v(vout))")
    parser.add_argument("--current", default="i(vdd)", help="supply source current column; ngspice counts current into its + node")
    args = parser.parse_args()

    # reference levels from operating points at full supply
    levels = read_wrdata(run_file(args.levels))
    if len(levels.columns) != 2:
        raise MeasureError(f"{args.levels}: expected two columns, code and output")
    codes = [round(code) for code in levels.columns[0]]
    if codes[:2] != [0, TOP_CODE]:
        raise MeasureError(f"{args.levels}: expected codes 0 and {TOP_CODE} first, found {codes}")
    level = dict(zip(codes, levels.columns[1]))
    lsb = (level[TOP_CODE] - level[0]) / TOP_CODE
    if lsb <= 0:
        raise MeasureError(f"LSB is not positive ({lsb:g} V)")

    # settle and idle current of each power-up
    figures = {}
    for code, name in args.runs:
        if code not in level:
            raise MeasureError(f"{args.levels}: no settled level for code {code}")
        table = read_wrdata(run_file(name))
        time = table[args.time]
        seconds = settle_time(time, table[args.out], 0.0, level[code], SETTLE_BAND_LSB * lsb)
        drawn = [-value for value in table[args.current]]
        idle = window_average(time, drawn, time[-1] - IDLE_WINDOW_S, time[-1])
        if idle <= 0:
            raise MeasureError(f"{name}: the supply does not deliver current ({idle:g} A)")
        figures[f"settle_us_{code}"] = seconds * 1e6
        figures[f"idle_ma_{code}"] = idle * 1e3

    settles = [value for key, value in figures.items() if key.startswith("settle_us_")]
    idles = [value for key, value in figures.items() if key.startswith("idle_ma_")]
    figures.update({"settle_us": max(settles), "idle_ma": max(idles), "lsb_mv": lsb * 1e3})
    return figures


report(compute)
