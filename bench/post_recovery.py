# SHIM recovery after full-scale updates

import argparse
import bisect
import sys

from shim_measure import CODE_TOLERANCE, MeasureError, first_visit_lsb, read_wrdata, report, run_file


def update_pair(text):
    before, separator, after = text.partition(":")
    if not separator or not before.isdigit() or not after.isdigit():
        raise argparse.ArgumentTypeError(f"expected BEFORE:AFTER, got {text!r}")
    return int(before), int(after)


def sample_at(time, values, when):
    """Linear interpolation of values at time when."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record")
    k = bisect.bisect_left(time, when)
    if time[k] == when:
        return values[k]
    fraction = (when - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + fraction * (values[k] - values[k - 1])


def code_steps(time, code):
    """Held code levels of a stepped code record.

    Returns one (start, code, last) for each level: the time where the code crossed halfway from
    the level before (the record's start for the first), the code, and the index of the last
    sample before the next level's edge (or of the record's end).
    """
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError("time must rise")
    if abs(code[0] - round(code[0])) > CODE_TOLERANCE:
        raise MeasureError(f"the record starts between codes ({code[0]:g})")

    # a level counts from two samples on it, so that a sample inside an edge never starts one
    def held_at(k):
        near = abs(code[k] - round(code[k])) <= CODE_TOLERANCE
        return near and (k + 1 == len(code) or abs(code[k + 1] - round(code[k])) <= CODE_TOLERANCE)

    levels = [(time[0], round(code[0]), 0)]
    for k in range(1, len(time)):
        if not held_at(k):
            continue
        start, held, last = levels[-1]
        if round(code[k]) == held:
            levels[-1] = (start, held, k)
            continue

        # time the edge where it crosses halfway
        half = (held + round(code[k])) / 2
        j = last
        while (code[j] - half) * (code[j + 1] - half) > 0:
            j += 1
        crossing = time[j]
        if code[j + 1] != code[j]:
            crossing += (half - code[j]) * (time[j + 1] - time[j]) / (code[j + 1] - code[j])
        levels.append((crossing, round(code[k]), k))
    return levels


def compute():
    parser = argparse.ArgumentParser(description="Largest distance of vout, a while after an update, from its level "
                                                 "at the end of a long hold, in LSB of the record's own codes 0 and 255")
    parser.add_argument("file", help="wrdata file in $SIGNOFF_DIR with time, vout and the code level")
    parser.add_argument("--update", type=update_pair, action="append", metavar="BEFORE:AFTER",
                        help="update to judge, at its first occurrence (default 0:254 and 255:1)")
    parser.add_argument("--after", type=float, default=1e-6, help="time from the update to the reading (s, default 1e-6)")
    parser.add_argument("--hold", type=float, default=4e-6,
                        help="least hold after a judged update for its settled level (s, default 4e-6)")
    parser.add_argument("--out", default="v(vout)", help="output column (default v(vout))")
    parser.add_argument("--code", default="v(code)", help="code level column (default v(code))")
    args = parser.parse_args()
    updates = args.update or [(0, 254), (255, 1)]

    table = read_wrdata(run_file(args.file))
    time, vout = table["time"], table[args.out]
    levels = code_steps(time, table[args.code])

    # LSB from the held levels of codes 0 and 255
    lsb = first_visit_lsb([code for _, code, _ in levels], [vout[last] for _, _, last in levels])

    figures = {}
    for before, after in updates:
        found = [n for n in range(1, len(levels)) if (levels[n - 1][1], levels[n][1]) == (before, after)]
        if not found:
            raise MeasureError(f"the record has no update from code {before} to code {after}")
        start, _, last = levels[found[0]]
        if time[last] - start < args.hold:
            raise MeasureError(f"code {after} is held {(time[last] - start) * 1e6:g} us after the update from "
                               f"code {before}, less than {args.hold * 1e6:g} us")
        residual = (sample_at(time, vout, start + args.after) - vout[last]) / lsb
        print(f"{before} to {after}: {residual:+.4f} LSB after {args.after * 1e6:g} us", file=sys.stderr)
        figures[f"recovery_{before}_{after}_lsb"] = residual

    figures["recovery_lsb"] = max(abs(value) for value in figures.values())
    figures["lsb_mv"] = lsb * 1e3
    return figures


report(compute)
