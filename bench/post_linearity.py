# SHIM static linearity

import argparse

from shim_measure import MeasureError, linearity, read_wrdata, report, run_file


def compute():
    parser = argparse.ArgumentParser(description="DNL, INL and span of a 0..255 code sweep")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR, sweep scale (code) first")
    parser.add_argument("--out", default="v(vout)", help="output column (default v(vout))")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    result = linearity(table.columns[0], table[args.out])

    # write per-code curves for plots
    path = run_file("linearity_dnl_inl.csv")
    try:
        with open(path, "w") as handle:
            handle.write("code,dnl_lsb,inl_lsb\n")
            for code, (dnl, inl) in enumerate(zip(result["dnl"], result["inl"])):
                handle.write(f"{code},{dnl:.6f},{inl:.6f}\n")
    except OSError as error:
        raise MeasureError(f"{path}: cannot write ({error.strerror})") from None

    return {
        "monotonic": result["monotonic"],
        "dnl_min_lsb": result["dnl_min"],
        "dnl_abs_lsb": result["dnl_abs"],
        "inl_abs_lsb": result["inl_abs"],
        "span_mv": result["span"] * 1e3,
        "lsb_mv": result["lsb"] * 1e3,
    }


report(compute)
