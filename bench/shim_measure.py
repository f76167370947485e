# SHIM bench measurements

import math
import os
import sys
from collections import namedtuple

CODES = 256
TOP_CODE = CODES - 1
CODE_TOLERANCE = 1e-3
STEP_THRESHOLD_LSB = 0.1
MONOTONIC_DNL = -0.9

Update = namedtuple("Update", "time code settled last_index")


class MeasureError(Exception):
    pass


class Table:
    """Columns of one ngspice wrdata file, by header name or by position."""

    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasureError(f"{self.path}: no column {name!r} (has {' '.join(self.names)})")
        return self.columns[self.names.index(name)]


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    columns = [[] for _ in names]

    # parse rows, refusing anything short, long or non-finite
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: row {number} holds NaN or inf")
        for column, value in zip(columns, values):
            column.append(value)

    return Table(path, names, columns)


def linearity(codes, volts):
    """End-point DNL and INL of a full 0..255 transfer curve, in LSB.

    dnl[0] is 0 because code 0 has no step below it. The extremes are
    taken over codes 1..255 for DNL and 0..255 for INL.
    """
    if len(codes) != CODES or len(volts) != CODES:
        raise MeasureError(f"expected {CODES} codes, got {len(codes)} codes and {len(volts)} outputs")
    for expected, code in enumerate(codes):
        if abs(code - round(code)) > CODE_TOLERANCE or round(code) != expected:
            raise MeasureError(f"code {code:g} found where code {expected} belongs")

    span = volts[TOP_CODE] - volts[0]
    if span <= 0:
        raise MeasureError(f"span is not positive ({span:g} V)")
    lsb = span / TOP_CODE

    dnl = [0.0] + [(volts[k] - volts[k - 1]) / lsb - 1 for k in range(1, CODES)]
    inl = [(volts[k] - volts[0]) / lsb - k for k in range(CODES)]
    dnl_min = min(dnl[1:])

    return {
        "lsb": lsb,
        "span": span,
        "dnl": dnl,
        "inl": inl,
        "dnl_min": dnl_min,
        "dnl_abs": max(abs(value) for value in dnl[1:]),
        "inl_abs": max(abs(value) for value in inl),
        "monotonic": 1 if dnl_min > MONOTONIC_DNL else 0,
    }


def decode_updates(time, vout, clk, bits, start=None):
    """List the register updates of a transient, one per rising clock edge.

    bits runs from code7 down to code0. The code is read at the last sample
    before each edge and the settled output at the last sample before the
    next edge (or at the end of the record).
    """
    threshold = (min(clk) + max(clk)) / 2

    # find rising edges
    edges = []
    for i in range(1, len(time)):
        if clk[i - 1] < threshold <= clk[i]:
            fraction = (threshold - clk[i - 1]) / (clk[i] - clk[i - 1])
            edge_time = time[i - 1] + fraction * (time[i] - time[i - 1])
            if start is None or edge_time >= start:
                edges.append((edge_time, i))

    # read code and settled output per edge
    updates = []
    for n, (edge_time, i) in enumerate(edges):
        code = 0
        for bit in bits:
            code = 2 * code + (1 if bit[i - 1] > threshold else 0)
        last = edges[n + 1][1] - 1 if n + 1 < len(edges) else len(time) - 1
        updates.append(Update(edge_time, code, vout[last], last))
    return updates


def step_verdicts(codes, settled, lsb):
    """Judge each update after the first against the way its code moved.

    Returns the number of wrong steps and one (from, to, move_lsb, right)
    tuple per step.
    """
    details = []
    for k in range(1, len(codes)):
        change = codes[k] - codes[k - 1]
        move = (settled[k] - settled[k - 1]) / lsb
        if change > 0:
            right = move >= STEP_THRESHOLD_LSB
        elif change < 0:
            right = move <= -STEP_THRESHOLD_LSB
        else:
            right = abs(move) < STEP_THRESHOLD_LSB
        details.append((codes[k - 1], codes[k], move, right))
    wrong = sum(1 for detail in details if not detail[3])
    return wrong, details


def settle_time(t, v, t_start, final, band):
    """Time from t_start until v enters final +/- band for the last time."""
    if not t or not t[0] <= t_start <= t[-1]:
        raise MeasureError(f"start time {t_start:g} s lies outside the record")
    if abs(v[-1] - final) > band:
        raise MeasureError(f"record ends {v[-1] - final:+g} V from the final value, outside +/-{band:g} V")

    # find the last sample outside the band
    outside = [i for i in range(len(v)) if abs(v[i] - final) > band]
    if not outside:
        return 0.0
    j = outside[-1]

    # interpolate the entry on the band edge
    edge = final + band if v[j] > final else final - band
    entry = t[j] + (edge - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    return max(0.0, entry - t_start)


def unwrapped_phase(re, im):
    """Phase in degrees of each complex point, unwrapped from the first point on."""
    phase = []
    for x, y in zip(re, im):
        angle = math.degrees(math.atan2(y, x))
        if phase:
            angle += 360 * round((phase[-1] - angle) / 360)
        phase.append(angle)
    return phase


def loop_figures(freq, re, im):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (deg).

    A stable negative-feedback loop is expected as L = +A0 at low frequency.
    """
    if any(f <= 0 for f in freq) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("frequencies must be positive and rising")
    magnitude = [math.hypot(x, y) for x, y in zip(re, im)]
    if magnitude[0] < 1:
        raise MeasureError(f"low-frequency loop gain {magnitude[0]:g} is below 1")

    # refuse an inverted loop, because its margin would read 180 deg off
    if re[0] <= 0:
        raise MeasureError("loop gain is not positive at low frequency (check the sign convention)")

    phase = unwrapped_phase(re, im)

    # interpolate unity crossing on log axes
    for k in range(1, len(freq)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            high, low = math.log(magnitude[k - 1]), math.log(magnitude[k])
            fraction = high / (high - low)
            log_f = math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1]))
            crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
            return {
                "dc_gain_db": 20 * math.log10(magnitude[0]),
                "unity_hz": math.exp(log_f),
                "phase_margin": 180 + crossing_phase,
            }
    raise MeasureError("loop gain magnitude never falls through 1")


def window_average(t, v, start, stop):
    """Time average of v over start..stop, trapezoidal on the samples inside."""
    if not t or start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s does not lie inside the record")
    area = 0.0
    for k in range(1, len(t)):
        low, high = max(t[k - 1], start), min(t[k], stop)
        if high <= low:
            continue
        slope = (v[k] - v[k - 1]) / (t[k] - t[k - 1])
        at_low = v[k - 1] + slope * (low - t[k - 1])
        at_high = v[k - 1] + slope * (high - t[k - 1])
        area += (at_low + at_high) / 2 * (high - low)
    return area / (stop - start)


def run_file(name):
    """Path of a file in the bench run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def report(compute):
    """Print the figures of compute(), or a message and exit 1 on failure."""
    program = os.path.basename(sys.argv[0])
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def end_point_lsb(updates):
    """End-point LSB from the settled outputs of the first updates to codes 0 and 255."""
    return first_visit_lsb([update.code for update in updates], [update.settled for update in updates])


def first_visit_lsb(codes, volts):
    """End-point LSB from the levels at the first visits of codes 0 and 255 in a sequence."""
    settled = {}
    for code, volt in zip(codes, volts):
        settled.setdefault(code, volt)
    if 0 not in settled or TOP_CODE not in settled:
        raise MeasureError("the record must update to code 0 and to code 255 for the LSB")
    lsb = (settled[TOP_CODE] - settled[0]) / TOP_CODE
    if lsb <= 0:
        raise MeasureError(f"LSB is not positive ({lsb:g} V)")
    return lsb


def find_update(updates, before, after):
    """Index in updates of the first update from code before to code after."""
    for k in range(1, len(updates)):
        if (updates[k - 1].code, updates[k].code) == (before, after):
            return k
    raise MeasureError(f"the record has no update from code {before} to code {after}")


def wrong_way_excursion(v, first, last, level, direction):
    """Largest distance of v[first..last] from level against direction (+1 rising, -1 falling).

    It is negative when every sample lies beyond level in the step's own direction.
    """
    if direction not in (1, -1):
        raise MeasureError(f"step direction must be +1 or -1, not {direction!r}")
    if not 0 <= first <= last < len(v):
        raise MeasureError(f"samples {first} to {last} do not lie inside the record of {len(v)}")
    return max(-direction * (v[k] - level) for k in range(first, last + 1))


def largest_drop(v, first, last):
    """Largest fall of v[first..last] below v[first]."""
    if not 0 <= first <= last < len(v):
        raise MeasureError(f"samples {first} to {last} do not lie inside the record of {len(v)}")
    return max(v[first] - v[k] for k in range(first, last + 1))


PAIR_COLUMNS = ("sp_{}", "sn_{}", "cell_{}", "vth_out_{}", "vth_dump_{}")


def switch_pairs(table, source):
    """Each pair's (gate_out, gate_dump, cell, vth_out, vth_dump) columns, by the pair's name."""
    names = [name[len("sp_"):] for name in table.names if name.startswith("sp_")]
    if not names:
        raise MeasureError(f"{source} holds no switch pair")
    pairs = {}
    for name in names:
        missing = [column.format(name) for column in PAIR_COLUMNS if column.format(name) not in table.names]
        if missing:
            raise MeasureError(f"{source}: pair {name} lacks {' '.join(missing)}")
        pairs[name] = tuple(table[column.format(name)] for column in PAIR_COLUMNS)
    return pairs


def switch_overlap(pairs, first):
    """Smallest, over samples from first on and over every pair, of the larger gate overdrive.

    pairs maps a name to its (gate_out, gate_dump, cell, vth_out, vth_dump) sample lists. A
    switch's overdrive is its gate minus the cell node minus its threshold, so a negative
    result means that both switches of a pair were below threshold together. Returns the
    overdrive, the pair's name and the sample index of the worst point.
    """
    if not pairs:
        raise MeasureError("no switch pairs to judge")
    worst = None
    for name, (gate_out, gate_dump, cell, vth_out, vth_dump) in pairs.items():
        length = len(gate_out)
        if not all(len(column) == length for column in (gate_dump, cell, vth_out, vth_dump)):
            raise MeasureError(f"the columns of pair {name} differ in length")
        if not 0 <= first < length:
            raise MeasureError(f"sample {first} lies outside the record of pair {name}")
        for k in range(first, length):
            larger = max(gate_out[k] - cell[k] - vth_out[k], gate_dump[k] - cell[k] - vth_dump[k])
            if worst is None or larger < worst[0]:
                worst = (larger, name, k)
    return worst
