# SHIM flow figures

import json
import math
import re
import sys
from pathlib import Path

from shim_measure import MeasureError as Unreadable

PLACE = Path("ihp-sg13g2", "shim_logic", "base")
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
AGREEMENT_NS = 0.002
ELECTRICAL = ("max_slew", "max_cap", "max_fanout")


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise Unreadable(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise Unreadable(f"{path} holds no table of metrics")
    return metrics


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Unreadable(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise Unreadable(f"{where}: {text!r} is not a finite slack or count")
    return value


def metric(metrics, key, path):
    if key not in metrics:
        raise Unreadable(f"{path} has no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise Unreadable(f"{path}: metric {key} is {value!r}")
    return number(value, f"{path}: metric {key}")


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise Unreadable(f"{path}: metric {key} is {value:g}, not a count")
    return int(value)


def corner_slacks(path):
    """{(corner, 'max' or 'min'): worst slack in ns} from the flow's corner report."""
    slacks = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("max", "min"):
            raise Unreadable(f"{path}:{line_number}: {line.strip()!r} is not 'CORNER max|min SLACK'")
        key = (fields[0], fields[1])
        if key in slacks:
            raise Unreadable(f"{path}:{line_number}: {fields[0]} {fields[1]} appears twice")
        slacks[key] = number(fields[2], f"{path}:{line_number}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("max", "min") if (corner, check) not in slacks]
    if missing:
        raise Unreadable(f"{path} lacks {', '.join(missing)}")
    return slacks


def route_drc_count(path):
    text = read_text(path)
    found = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not found:
        raise Unreadable(f"{path} holds text but no 'violation type:' entry")
    return found


def check_derate(path):
    text = read_text(path)
    for side, factor in DERATE.items():
        given = [float(value) for value in re.findall(rf"(?m)^set_timing_derate\s+-{side}\s+([-+0-9.eE]+)\s*$", text)]
        if not given or any(abs(value - factor) > 1e-6 for value in given):
            raise Unreadable(f"{path} does not derate every {side} delay by {factor} (found {given or 'none'})")


def worst_slack(slacks, check, metrics, key, path):
    worst = min(slacks[(corner, check)] for corner in CORNERS)
    overall = metric(metrics, key, path)
    if abs(overall - worst) > AGREEMENT_NS:
        raise Unreadable(f"{path}: {key} is {overall:g} ns, but the worst corner in the corner report is {worst:g} ns")
    return worst


def figures(run):
    logs, reports, results = (run / part / PLACE for part in ("logs", "reports", "results"))

    # Check the constraints that the final timing used
    check_derate(results / "6_final.sdc")

    # Take the worst slack of both corners
    finish_path = logs / "6_report.json"
    finish = read_metrics(finish_path)
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    setup = worst_slack(slacks, "max", finish, "finish__timing__setup__ws", finish_path)
    hold = worst_slack(slacks, "min", finish, "finish__timing__hold__ws", finish_path)

    # Count routing and design-rule violations
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc = max(count(route, "detailedroute__route__drc_errors", route_path),
              route_drc_count(reports / "5_route_drc.rpt"))
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)
    electrical = {name: count(finish, f"finish__timing__drv__{name}", finish_path) for name in ELECTRICAL}
    violations = drc + antenna + sum(electrical.values())

    details = ", ".join(f"{corner} {slacks[(corner, 'max')]:.4f}/{slacks[(corner, 'min')]:.4f}" for corner in CORNERS)
    print(f"post_flow: setup/hold slack by corner (ns): {details}", file=sys.stderr)
    print(f"post_flow: route DRC {drc}, antenna nets {antenna}, "
          + ", ".join(f"{name} {value}" for name, value in electrical.items()), file=sys.stderr)
    return setup, hold, violations


def main(arguments):
    if len(arguments) != 1:
        print("usage: post_flow.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(Path(arguments[0]))
    except Unreadable as error:
        print(f"post_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
