# SHIM linearity runs compared

import argparse
import os

from shim_measure import MeasureError, linearity, read_wrdata, report


def levels(path):
    """Codes and settled levels of a linearity run, from its folder or its linearity.dat."""
    if os.path.isdir(path):
        path = os.path.join(path, "linearity.dat")
    table = read_wrdata(path)
    return table.columns[0], table["vout"]


def differences(reference, candidate):
    """Largest level, DNL and INL differences of candidate from reference, in the reference's LSB."""
    ours, theirs = linearity(*reference), linearity(*candidate)
    lsb = ours["lsb"]

    # settled level of every code
    moves = [(new - old) / lsb for old, new in zip(reference[1], candidate[1])]
    worst = max(range(len(moves)), key=lambda code: abs(moves[code]))

    return {
        "level_lsb": abs(moves[worst]),
        "level_code": worst,
        "dnl_lsb": max(abs(new - old) for old, new in zip(ours["dnl"], theirs["dnl"])),
        "inl_lsb": max(abs(new - old) for old, new in zip(ours["inl"], theirs["inl"])),
        "dnl_abs_change_lsb": theirs["dnl_abs"] - ours["dnl_abs"],
        "inl_abs_change_lsb": theirs["inl_abs"] - ours["inl_abs"],
    }


def compute():
    parser = argparse.ArgumentParser(description="Settled levels, DNL and INL of one linearity run against another")
    parser.add_argument("reference", help="run folder or linearity.dat of the reference deck")
    parser.add_argument("candidate", help="run folder or linearity.dat of the deck under test")
    args = parser.parse_args()

    reference, candidate = levels(args.reference), levels(args.candidate)
    if reference[0] != candidate[0]:
        raise MeasureError("the two runs do not hold the same codes")
    return differences(reference, candidate)


if __name__ == "__main__":
    report(compute)
