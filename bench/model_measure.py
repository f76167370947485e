# SHIM model parameters and agreement

import math
import re

from shim_measure import MeasureError, first_visit_lsb, step_verdicts

SELECTS = [f"t{k}" for k in range(1, 16)] + [f"b{k}" for k in range(4)]
PARAMETERS = ["vref", "vos", "rf", "unity_hz", "phase_margin_deg", "gm_id"]


def amplifier_parameters(current, vref, vout):
    """Offset vos (V) and transresistance rf (ohm) of vout = vref + vos + rf I, fitted by least squares.

    rf is Rf less the loop's own gain error. The sweep must start with no current.
    """
    if len(current) < 3 or len(vref) != len(current) or len(vout) != len(current):
        raise MeasureError("the amplifier sweep needs at least three points and equal columns")
    if abs(current[0]) > 1e-12:
        raise MeasureError("the amplifier sweep must start with no cell current")
    count = len(current)
    mean_i = sum(current) / count
    mean_v = sum(vout) / count
    spread = sum((i - mean_i) ** 2 for i in current)
    if spread <= 0:
        raise MeasureError("the amplifier sweep holds one current only")
    rf = sum((i - mean_i) * (v - mean_v) for i, v in zip(current, vout)) / spread
    if rf <= 0:
        raise MeasureError(f"vout falls as the cell current rises (rf {rf:g} ohm)")
    intercept = mean_v - rf * mean_i
    return {"vref": vref[0], "vos": intercept - vref[0], "rf": rf}


def gm_over_id(delta_v, currents):
    """Unit gm/Id (1/V) from the array current at two gate shifts."""
    if len(delta_v) != 2 or len(currents) != 2:
        raise MeasureError("the gm/Id sweep must hold exactly two points")
    if delta_v[1] == delta_v[0] or currents[0] <= 0:
        raise MeasureError("the gm/Id sweep has no step or no current")
    ratio = (currents[1] - currents[0]) / (delta_v[1] - delta_v[0]) / currents[0]
    if ratio <= 0:
        raise MeasureError(f"the array current falls as its gate rises (gm/Id {ratio:g} /V)")
    return ratio


def write_parameters(path, values):
    """Write the model's parameter file, one name and value a line."""
    names = PARAMETERS + [f"i_{name}" for name in SELECTS]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no value for {' '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    with open(path, "w") as handle:
        for name in names:
            handle.write(f"{name} {values[name]:.9e}\n")


def read_sequence_output(path):
    """Codes and settled outputs of a model run, from its 'code vout' file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != ["code", "vout"]:
        raise MeasureError(f"{path}: no 'code vout' header")
    codes, volts = [], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            code, volt = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: line {number} is not a code and a voltage") from None
        if len(fields) != 2 or not math.isfinite(volt):
            raise MeasureError(f"{path}: line {number} is not a code and a finite voltage")
        codes.append(code)
        volts.append(volt)
    if not codes:
        raise MeasureError(f"{path}: no rows")
    return codes, volts


def ramp_error_lsb(codes, model, transistors):
    """Largest |model - transistors| over a ramp, in LSB of the transistors' own end points."""
    if len(codes) < 2 or len(model) != len(codes) or len(transistors) != len(codes):
        raise MeasureError("the ramp needs at least two codes and one model and one transistor value for each")
    span = codes[-1] - codes[0]
    if span <= 0:
        raise MeasureError("the ramp's codes must rise from end to end")
    lsb = (transistors[-1] - transistors[0]) / span
    if lsb <= 0:
        raise MeasureError(f"the transistors' ramp does not rise (LSB {lsb:g} V)")
    errors = [(m - t) / lsb for m, t in zip(model, transistors)]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return abs(errors[worst]), codes[worst], lsb


def sequence_wrong_steps(codes, volts):
    """Wrong steps of a settled sequence by the 0.1 LSB rule, LSB from its codes 0 and 255."""
    lsb = first_visit_lsb(codes, volts)
    wrong, details = step_verdicts(codes, volts, lsb)
    return wrong, details, lsb


def spice_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def steer_wiring(core_text, steer_text):
    """The core's net on each port of the steering row, and each select's port and switch weight.

    The row's own pairs say which cell-line port each select steers, and the core's xsteer
    instance says which array cell each port reaches.
    """
    ports, pairs = None, {}
    for line in spice_lines(steer_text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "shim_steer":
            ports = words[2:]
        match = re.fullmatch(r"xs(t\d+|b\d+)\s+(\S+)\s.*\bshim_switch\s+weight=(\d+)", line)
        if match:
            select, port, weight = match.groups()
            if select in pairs:
                raise MeasureError(f"select {select} drives two switch pairs")
            pairs[select] = (port, int(weight))
    if ports is None:
        raise MeasureError("the steering row has no .subckt shim_steer line")
    missing = [name for name in SELECTS if name not in pairs]
    if missing:
        raise MeasureError(f"the steering row has no switch pair for {' '.join(missing)}")

    instances = [line.split() for line in spice_lines(core_text) if line.split()[-1] == "shim_steer"]
    if len(instances) != 1:
        raise MeasureError(f"the core holds {len(instances)} steering rows, expected 1")
    nodes = instances[0][1:-1]
    if len(nodes) != len(ports):
        raise MeasureError(f"the core's steering row has {len(nodes)} nodes for {len(ports)} ports")
    return dict(zip(ports, nodes)), pairs


def select_cells(core_text, steer_text):
    """Array cell and switch weight of each select's switch pair, through the core's wiring."""
    nets, pairs = steer_wiring(core_text, steer_text)
    return {select: (nets[port], weight) for select, (port, weight) in pairs.items()}


def placement_map(placement_text, cells):
    """Rows of 'row column select' for the model, from the drawn map of 'row column cell'."""
    index = {cell: SELECTS.index(select) for select, (cell, _) in cells.items()}
    lines = placement_text.strip().splitlines()
    if not lines or lines[0].split() != ["row", "column", "cell"]:
        raise MeasureError("the placement map has no 'row column cell' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or not fields[0].isdigit() or not fields[1].isdigit():
            raise MeasureError(f"placement line {number} is not a row, a column and a cell")
        rows.append((int(fields[0]), int(fields[1]), index.get(fields[2], -1)))
    placed = {owner for _, _, owner in rows}
    missing = [SELECTS[k] for k in range(len(SELECTS)) if k not in placed]
    if missing:
        raise MeasureError(f"the placement map has no unit of {' '.join(missing)}")
    return rows
