# SHIM output amplifier loop

import argparse
import sys

from shim_measure import MeasureError, loop_figures, read_wrdata, report, run_file


def compute():
    parser = argparse.ArgumentParser(description="Worst phase margin, unity-gain frequency and DC gain over loop-gain files")
    parser.add_argument("files", nargs="+", help="wrdata files in $SIGNOFF_DIR with frequency, real and imaginary loop gain")
    args = parser.parse_args()

    results = {}
    for name in args.files:
        table = read_wrdata(run_file(name))
        if len(table.columns) != 3:
            raise MeasureError(f"{name}: expected 3 columns (frequency, real, imaginary), found {len(table.columns)}")
        results[name] = loop_figures(*table.columns)

    worst = min(results, key=lambda name: results[name]["phase_margin"])
    print(f"worst phase margin from {worst}", file=sys.stderr)
    return {
        "phase_margin_deg": results[worst]["phase_margin"],
        "gbw_mhz": min(result["unity_hz"] for result in results.values()) / 1e6,
        "loop_gain_db": min(result["dc_gain_db"] for result in results.values()),
    }


report(compute)
