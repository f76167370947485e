# SHIM output noise

import argparse
import math

from shim_measure import MeasureError, read_wrdata, report, run_file

BANDS = [(1.0, 1e3), (1.0, 1e5), (1.0, 1e6)]


def density_at(freq, density, target):
    """Density at one frequency, interpolated on log axes."""
    for k in range(1, len(freq)):
        if freq[k - 1] <= target <= freq[k]:
            if density[k - 1] <= 0 or density[k] <= 0:
                raise MeasureError(f"noise density is not positive near {target:g} Hz")
            share = math.log(target / freq[k - 1]) / math.log(freq[k] / freq[k - 1])
            return math.exp(math.log(density[k - 1]) + share * math.log(density[k] / density[k - 1]))
    raise MeasureError(f"{target:g} Hz lies outside the sweep")


def integrated(freq, density, low, high):
    """RMS noise (V) from low to high, trapezoidal in power on the sweep's points."""
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g} Hz")
    power = 0.0
    for k in range(1, len(freq)):
        start, stop = max(freq[k - 1], low), min(freq[k], high)
        if stop <= start:
            continue
        power += (density[k - 1] ** 2 + density[k] ** 2) / 2 * (stop - start)
    return math.sqrt(power)


def compute():
    parser = argparse.ArgumentParser(description="Output noise density and integrated noise of a .noise sweep")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR: frequency and output density (V/sqrt(Hz))")
    args = parser.parse_args()

    table = read_wrdata(run_file(args.file))
    if len(table.columns) != 2:
        raise MeasureError(f"{args.file}: expected two columns, frequency and density")
    freq, density = table.columns
    if any(b <= a for a, b in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError(f"{args.file}: frequencies must be positive and rising")

    figures = {"density_1k_nv": 1e9 * density_at(freq, density, 1e3),
               "density_100k_nv": 1e9 * density_at(freq, density, 1e5)}
    for low, high in BANDS:
        figures[f"rms_{high / 1e3:g}k_uv"] = 1e6 * integrated(freq, density, low, high)
    return figures


report(compute)
