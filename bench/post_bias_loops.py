# SHIM bias loops

import argparse
import math
import sys

from shim_measure import MeasureError, read_wrdata, report, run_file, unwrapped_phase

# below this the loop cannot ring, and it is reported as idle
UNITY = 1.0


def crossings(freq, re, im):
    """Every fall of |L| through 1, as (frequency in Hz, phase margin in deg), in frequency order."""
    if any(f <= 0 for f in freq) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("frequencies must be positive and rising")
    magnitude = [math.hypot(x, y) for x, y in zip(re, im)]

    phase = unwrapped_phase(re, im)

    # interpolate each crossing on log axes
    found = []
    for k in range(1, len(freq)):
        if magnitude[k - 1] >= UNITY > magnitude[k]:
            high, low = math.log(magnitude[k - 1]), math.log(magnitude[k])
            fraction = high / (high - low)
            log_f = math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1]))
            found.append((math.exp(log_f), 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])))
    return found


def loop_figures(name, freq, re, im):
    """Peak gain, and for a loop that reaches unity its DC gain and worst crossing."""
    magnitude = [math.hypot(x, y) for x, y in zip(re, im)]
    figures = {f"{name}_peak_gain": max(magnitude)}
    if max(magnitude) < UNITY:
        print(f"{name}: idle, loop gain peaks at {figures[f'{name}_peak_gain']:.3g}", file=sys.stderr)
        return figures

    # an inverted loop would read 180 deg off, so refuse it
    if re[0] <= 0:
        raise MeasureError(f"{name}: loop gain is not positive at low frequency (check the sign convention)")
    found = crossings(freq, re, im)
    if not found:
        raise MeasureError(f"{name}: loop gain magnitude never falls through 1")

    unity, margin = min(found, key=lambda crossing: crossing[1])
    print(f"{name}: {len(found)} unity crossing(s), worst at {unity / 1e6:.3g} MHz", file=sys.stderr)
    figures.update({
        f"{name}_phase_margin_deg": margin,
        f"{name}_unity_mhz": unity / 1e6,
        f"{name}_loop_gain_db": 20 * math.log10(magnitude[0]),
    })
    return figures


def compute():
    parser = argparse.ArgumentParser(description="Phase margin of each bias loop, or its peak gain where it is idle")
    parser.add_argument("loops", nargs="+", metavar="NAME=FILE",
                        help="loop name and wrdata file in $SIGNOFF_DIR with frequency, real and imaginary loop gain")
    args = parser.parse_args()

    figures = {}
    for pair in args.loops:
        name, separator, file = pair.partition("=")
        if not separator or not name.isidentifier() or not file:
            raise MeasureError(f"{pair!r} is not NAME=FILE")
        if any(figure.startswith(f"{name}_") for figure in figures):
            raise MeasureError(f"loop {name} is named twice")
        table = read_wrdata(run_file(file))
        if len(table.columns) != 3:
            raise MeasureError(f"{file}: expected 3 columns (frequency, real, imaginary), found {len(table.columns)}")
        figures.update(loop_figures(name, *table.columns))
    return figures


report(compute)
