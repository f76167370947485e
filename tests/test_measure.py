# SHIM measurement tests

import math
import sys
from pathlib import Path

import pytest
from post_helpers import assert_failed, clock, figures_of, run_post, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from shim_measure import (MeasureError, decode_updates, linearity, loop_figures, read_wrdata,  # noqa: E402
                          settle_time, step_verdicts)

LSB = 1.2e-3
OFFSET = 0.3


# transfer curve with chosen DNL at chosen codes
def ramp(errors):
    volts = [OFFSET]
    for code in range(1, 256):
        volts.append(volts[-1] + LSB * (1 + errors.get(code, 0.0)))
    return volts


def sweep_codes():
    return [code - 1e-8 if code % 2 else code + 1e-8 for code in range(256)]


# clocked transient, 100 ns per update, clock rising through mid-rail at 51.5 ns
VDD = 1.2
PERIOD = 100
RAMP_NS = 40


def transient(codes, targets, before=0.2, ramp_ns=RAMP_NS):
    """The bus carries each code from 60 ns after the previous edge, so only the rising edge reads it."""
    time, vout, clk, bits = [], [], [], [[] for _ in range(8)]
    edges = [PERIOD * n + 51.5 for n in range(len(codes))]
    for t in range(PERIOD * len(codes) + 40):
        n = min((t - 60) // PERIOD + 1, len(codes) - 1)
        code = codes[max(n, 0)]

        value = before
        for edge, target in zip(edges, targets):
            if t >= edge:
                value = value + (target - value) * min(1.0, (t - edge) / ramp_ns)

        time.append(t * 1e-9)
        vout.append(value)
        clk.append(clock(t % PERIOD))
        for bit in range(8):
            bits[bit].append(VDD if code >> (7 - bit) & 1 else 0.0)
    return time, vout, clk, bits, [edge * 1e-9 for edge in edges]


def write_transient(path, codes, targets):
    time, vout, clk, bits, _ = transient(codes, targets)
    names = ["time", "v(vout)", "v(clk)"] + [f"v(code{n})" for n in range(7, -1, -1)]
    return write_wrdata(path, names, [time, vout, clk] + bits)


STEP_CODES = [5, 0, 255, 127, 128, 128, 128, 130, 129, 60, 61]
STEP_ERRORS = [0, 0, 0, 0, 0, 0.3, 0.35, 0, 1.5, 0, 0]


def step_targets(codes=STEP_CODES, errors=STEP_ERRORS):
    return [0.2 + (code + error) * 1e-3 for code, error in zip(codes, errors)]


# loop gain of a DC gain and real poles
def loop_gain(a0, poles, stop=1e9):
    freq = [10 ** (1 + k / 50) for k in range(int(50 * (math.log10(stop) - 1)) + 1)]
    values = [a0 / math.prod(1 + 1j * f / p for p in poles) for f in freq]
    return freq, [v.real for v in values], [v.imag for v in values]


def exact_loop(a0, poles):
    """Unity-gain frequency by bisection and phase margin from the summed pole angles."""
    low, high = math.log(poles[0]), math.log(1e12)
    for _ in range(200):
        middle = (low + high) / 2
        f = math.exp(middle)
        if abs(a0 / math.prod(1 + 1j * f / p for p in poles)) > 1:
            low = middle
        else:
            high = middle
    f = math.exp(low)
    return f, 180 - sum(math.degrees(math.atan(f / p)) for p in poles)


# reader
def test_reader_columns(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", ["v-sweep", "v(vout)"], [[0, 1, 2], [0.5, 0.25, -1e-3]])
    table = read_wrdata(path)
    assert table.names == ["v-sweep", "v(vout)"]
    assert table["v(vout)"] == [0.5, 0.25, -1e-3]
    assert table.columns[0] == [0, 1, 2]


@pytest.mark.parametrize("text", [
    "",
    "time v(vout)\n",
    "time v(vout)\n0 1\n1e-9\n",
    "time v(vout)\n0 1\n1e-9 1 2\n",
    "time v(vout)\n0 1\n1e-9 1.0x\n",
    "time v(vout)\n0 nan\n",
    "time v(vout)\n0 inf\n",
], ids=["empty", "header only", "short row", "long row", "not a number", "nan", "inf"])
def test_reader_refuses(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_reader_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat")
    table = read_wrdata(write_wrdata(tmp_path / "a.dat", ["time", "v(vout)"], [[0], [1]]))
    with pytest.raises(MeasureError):
        table["v(clk)"]


# linearity
def test_linearity_ideal():
    result = linearity(sweep_codes(), ramp({}))
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)
    assert result["span"] == pytest.approx(255 * LSB, rel=1e-12)
    assert result["dnl_abs"] < 1e-9 and result["inl_abs"] < 1e-9
    assert result["monotonic"] == 1


@pytest.mark.parametrize("errors, dnl_min, dnl_abs, inl_abs", [
    ({40: -0.5, 200: 0.7, 250: -0.2}, -0.5, 0.7, 0.5),
    ({200: -0.5, 40: 0.7, 250: -0.2}, -0.5, 0.7, 0.7),
    ({40: -0.8, 200: 0.5, 250: 0.3}, -0.8, 0.8, 0.8),
    ({200: -0.8, 40: 0.5, 250: 0.3}, -0.8, 0.8, 0.5),
], ids=["low first", "high first", "low first, negative larger", "high first, negative larger"])
def test_linearity_known_errors(errors, dnl_min, dnl_abs, inl_abs):
    result = linearity(sweep_codes(), ramp(errors))
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    for code, error in errors.items():
        assert result["dnl"][code] == pytest.approx(error, abs=1e-9)
    assert result["inl"][120] == pytest.approx(errors[40], abs=1e-9)
    assert result["inl"][220] == pytest.approx(errors[40] + errors[200], abs=1e-9)
    assert result["dnl_min"] == pytest.approx(dnl_min, abs=1e-9)
    assert result["dnl_abs"] == pytest.approx(dnl_abs, abs=1e-9)
    assert result["inl_abs"] == pytest.approx(inl_abs, abs=1e-9)
    assert result["monotonic"] == 1


@pytest.mark.parametrize("error, monotonic", [(-0.85, 1), (-0.95, 0), (-1.3, 0)])
def test_linearity_monotonic_limit(error, monotonic):
    result = linearity(sweep_codes(), ramp({100: error, 101: -error}))
    assert result["dnl_min"] == pytest.approx(error, abs=1e-9)
    assert result["monotonic"] == monotonic


@pytest.mark.parametrize("codes", [
    list(range(255)),
    list(range(1, 257)),
    [1, 0] + list(range(2, 256)),
    [0.01] + list(range(1, 256)),
], ids=["short", "shifted", "out of order", "off grid"])
def test_linearity_refuses_codes(codes):
    with pytest.raises(MeasureError):
        linearity(codes, ramp({})[:len(codes)])


def test_linearity_refuses_falling_span():
    with pytest.raises(MeasureError):
        linearity(list(range(256)), ramp({})[::-1])


# update decoding and step verdicts
def test_decode_rising_edges():
    time, vout, clk, bits, edges = transient(STEP_CODES, step_targets())
    updates = decode_updates(time, vout, clk, bits)
    assert [u.code for u in updates] == STEP_CODES
    assert [u.time for u in updates] == pytest.approx(edges, abs=1e-15)
    assert [u.settled for u in updates] == pytest.approx(step_targets(), abs=1e-12)

    late = decode_updates(time, vout, clk, bits, start=100e-9)
    assert [u.code for u in late] == STEP_CODES[1:]


def test_decode_settled_at_last_sample():
    """A 99 ns ramp settles at 150.5 ns of each 100 ns update, between the last two samples before the next edge."""
    time, vout, clk, bits, _ = transient(STEP_CODES, step_targets(), ramp_ns=99)
    updates = decode_updates(time, vout, clk, bits)
    assert [u.settled for u in updates[:-1]] == pytest.approx(step_targets()[:-1], abs=1e-12)
    assert [u.last_index for u in updates] == [PERIOD * n + 51 for n in range(1, len(STEP_CODES))] + [len(time) - 1]
    assert updates[-1].settled == vout[-1] != pytest.approx(step_targets()[-1], abs=1e-6)


def test_step_verdicts_rules():
    codes = [10, 11, 11, 12, 12, 11, 11, 13]
    settled = [0.0, 0.2, 0.3, 0.48, 1.08, 0.08, -0.32, -2.32]
    wrong, details = step_verdicts(codes, settled, 2.0)
    assert [detail[2] for detail in details] == pytest.approx([0.1, 0.05, 0.09, 0.3, -0.5, -0.2, -1.0])
    assert [detail[3] for detail in details] == [True, True, False, False, True, False, False]
    assert wrong == 4


# settling
def test_settle_rising_and_falling():
    t = [float(k) for k in range(30)]
    rising = [min(1.0, max(0.0, (k - 5) / 10)) for k in range(30)]
    falling = [1 - v for v in rising]
    assert settle_time(t, rising, 5.0, 1.0, 0.1) == pytest.approx(9.0)
    assert settle_time(t, falling, 5.0, 0.0, 0.1) == pytest.approx(9.0)
    assert settle_time(t, falling, 2.0, 0.0, 0.25) == pytest.approx(10.5)


def test_settle_last_entry_after_ringing():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.0, 1.2, 0.8, 1.05, 0.98, 1.0]
    assert settle_time(t, v, 0.5, 1.0, 0.1) == pytest.approx(1.9)
    assert settle_time(t, [1.0] * 6, 1.0, 1.0, 0.1) == 0.0


@pytest.mark.parametrize("t_start, final", [(-1.0, 1.0), (6.0, 1.0), (0.0, 1.5)],
                         ids=["before record", "after record", "ends outside band"])
def test_settle_refuses(t_start, final):
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0, 5.0], [0.0, 1.0, 1.0], t_start, final, 0.1)


# loop gain
@pytest.mark.parametrize("a0, poles", [
    (1000, [1e3]),
    (100, [1e5, 1e7]),
    (1e4, [1e3, 1e5, 1e5]),
], ids=["one pole", "two poles", "three poles, negative margin"])
def test_loop_known_margin(a0, poles):
    result = loop_figures(*loop_gain(a0, poles))
    unity, margin = exact_loop(a0, poles)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(a0), abs=1e-3)
    assert result["unity_hz"] == pytest.approx(unity, rel=2e-3)
    assert result["phase_margin"] == pytest.approx(margin, abs=0.2)


def test_loop_one_pole_values():
    result = loop_figures(*loop_gain(1000, [1e3]))
    assert result["unity_hz"] == pytest.approx(1e6, rel=2e-3)
    assert result["phase_margin"] == pytest.approx(90.06, abs=0.05)


def test_loop_refuses():
    with pytest.raises(MeasureError):
        loop_figures(*loop_gain(1000, [1e3], stop=1e5))
    with pytest.raises(MeasureError):
        loop_figures(*loop_gain(0.5, [1e3]))
    freq, re, im = loop_gain(1000, [1e3])
    with pytest.raises(MeasureError):
        loop_figures(freq, [-x for x in re], [-y for y in im])


# post_linearity
def test_post_linearity(tmp_path):
    volts = ramp({40: -0.5, 200: 0.7, 250: -0.2})
    write_wrdata(tmp_path / "lin.dat", ["v-sweep", "v(other)", "v(vout)"],
                 [sweep_codes(), [0.0] * 256, volts])
    figures = figures_of(run_post("post_linearity.py", tmp_path, "lin.dat"))
    assert figures == pytest.approx({"monotonic": 1, "dnl_min_lsb": -0.5, "dnl_abs_lsb": 0.7,
                                     "inl_abs_lsb": 0.5, "span_mv": 306.0, "lsb_mv": 1.2}, abs=1e-4)

    rows = (tmp_path / "linearity_dnl_inl.csv").read_text().splitlines()
    assert rows[0] == "code,dnl_lsb,inl_lsb" and len(rows) == 257
    code, dnl, inl = rows[41].split(",")
    assert int(code) == 40 and float(dnl) == pytest.approx(-0.5, abs=1e-5)
    assert float(inl) == pytest.approx(-0.5, abs=1e-5)


def test_post_linearity_out_option(tmp_path):
    write_wrdata(tmp_path / "lin.dat", ["v-sweep", "v(x)"], [sweep_codes(), ramp({})])
    assert figures_of(run_post("post_linearity.py", tmp_path, "lin.dat", "--out", "v(x)"))["lsb_mv"] \
        == pytest.approx(1.2, abs=1e-6)
    assert_failed(run_post("post_linearity.py", tmp_path, "lin.dat"))


# post_steps
def test_post_steps(tmp_path):
    write_transient(tmp_path / "steps.dat", STEP_CODES, step_targets())
    figures = figures_of(run_post("post_steps.py", tmp_path, "steps.dat"))
    assert figures == pytest.approx({"wrong_steps": 2, "updates": 11, "lsb_mv": 1.0, "settle_ns": 20.0},
                                    abs=1e-5)

    figures = figures_of(run_post("post_steps.py", tmp_path, "steps.dat", "--start", "100e-9"))
    assert figures["updates"] == 10 and figures["wrong_steps"] == 2


def test_post_steps_without_settling_step(tmp_path):
    codes = [0, 255, 128, 127]
    write_transient(tmp_path / "steps.dat", codes, step_targets(codes, [0] * 4))
    figures = figures_of(run_post("post_steps.py", tmp_path, "steps.dat"))
    assert figures == {"wrong_steps": 0, "updates": 4, "lsb_mv": pytest.approx(1.0, abs=1e-6)}


def test_post_steps_needs_both_end_codes(tmp_path):
    codes = [0, 127, 128, 254]
    write_transient(tmp_path / "steps.dat", codes, step_targets(codes, [0] * 4))
    assert_failed(run_post("post_steps.py", tmp_path, "steps.dat"))


# post_loop
@pytest.mark.parametrize("order", [["a.dat", "b.dat"], ["b.dat", "a.dat"]])
def test_post_loop_worst_of_files(tmp_path, order):
    write_wrdata(tmp_path / "a.dat", ["frequency", "lg", "lg"], loop_gain(1000, [1e3]))
    write_wrdata(tmp_path / "b.dat", ["frequency", "lg", "lg"], loop_gain(100, [1e5, 1e7]))
    result = run_post("post_loop.py", tmp_path, *order)
    figures = figures_of(result)
    unity_b, margin_b = exact_loop(100, [1e5, 1e7])
    assert figures["phase_margin_deg"] == pytest.approx(margin_b, abs=0.2)
    assert figures["gbw_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["loop_gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert unity_b > 2e6 and "b.dat" in result.stderr


def test_post_loop_refuses_two_columns(tmp_path):
    freq, re, _ = loop_gain(1000, [1e3])
    write_wrdata(tmp_path / "a.dat", ["frequency", "lg"], [freq, re])
    assert_failed(run_post("post_loop.py", tmp_path, "a.dat"))


# post_startup
def power_up(final, idle, settle=10e-6):
    """vout ramps to final over settle seconds; the supply delivers idle amps throughout."""
    time = [k * 1e-7 for k in range(201)]
    vout = [final * min(1.0, t / settle) for t in time]
    return [time, vout, [-idle] * len(time)]


def write_levels(folder, codes=(0, 255, 128, 170), outputs=(0.2, 0.455, 0.35, 0.37)):
    write_wrdata(folder / "levels.dat", ["code", "v(vout)"], [list(codes), list(outputs)])


def test_post_startup(tmp_path):
    write_levels(tmp_path)
    write_wrdata(tmp_path / "up.dat", ["time", "v(vout)", "i(vdd)"], power_up(0.35, 0.4e-3))
    figures = figures_of(run_post("post_startup.py", tmp_path, "--levels", "levels.dat", "128=up.dat"))
    assert figures == pytest.approx({"settle_us_128": 10 * 0.3495 / 0.35, "idle_ma_128": 0.4,
                                     "settle_us": 10 * 0.3495 / 0.35, "idle_ma": 0.4, "lsb_mv": 1.0}, abs=1e-5)


@pytest.mark.parametrize("order", [(128, 170), (170, 128)])
def test_post_startup_worst_of_codes(tmp_path, order):
    write_levels(tmp_path)
    write_wrdata(tmp_path / "up128.dat", ["time", "v(vout)", "i(vdd)"], power_up(0.35, 0.4e-3, settle=10e-6))
    write_wrdata(tmp_path / "up170.dat", ["time", "v(vout)", "i(vdd)"], power_up(0.37, 0.5e-3, settle=5e-6))
    runs = [f"{code}=up{code}.dat" for code in order]
    figures = figures_of(run_post("post_startup.py", tmp_path, "--levels", "levels.dat", *runs))
    assert figures["settle_us_170"] == pytest.approx(5 * 0.3695 / 0.37, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(10 * 0.3495 / 0.35, abs=1e-5)
    assert figures["idle_ma"] == pytest.approx(0.5, abs=1e-9)


def test_post_startup_never_settles(tmp_path):
    write_levels(tmp_path, outputs=(0.2, 0.455, 0.36, 0.37))
    write_wrdata(tmp_path / "up.dat", ["time", "v(vout)", "i(vdd)"], power_up(0.35, 0.4e-3))
    assert_failed(run_post("post_startup.py", tmp_path, "--levels", "levels.dat", "128=up.dat"))


def test_post_startup_levels_out_of_order(tmp_path):
    write_levels(tmp_path, codes=(255, 0, 128, 170), outputs=(0.455, 0.2, 0.35, 0.37))
    write_wrdata(tmp_path / "up.dat", ["time", "v(vout)", "i(vdd)"], power_up(0.35, 0.4e-3))
    assert_failed(run_post("post_startup.py", tmp_path, "--levels", "levels.dat", "128=up.dat"))


@pytest.mark.parametrize("run", ["100=up.dat", "up.dat", "x=up.dat"])
def test_post_startup_refuses_unknown_code(tmp_path, run):
    write_levels(tmp_path)
    write_wrdata(tmp_path / "up.dat", ["time", "v(vout)", "i(vdd)"], power_up(0.35, 0.4e-3))
    assert_failed(run_post("post_startup.py", tmp_path, "--levels", "levels.dat", run))


def test_post_startup_refuses_a_sink(tmp_path):
    write_levels(tmp_path)
    write_wrdata(tmp_path / "up.dat", ["time", "v(vout)", "i(vdd)"], power_up(0.35, -0.4e-3))
    assert_failed(run_post("post_startup.py", tmp_path, "--levels", "levels.dat", "128=up.dat"))


# post_supply
def supply_record(level0, level255):
    time = [k * 1e-8 for k in range(401)]
    current = [-(level0 if t < 2.5e-6 else level255) for t in time]
    return time, current


@pytest.mark.parametrize("levels", [(0.4e-3, 0.5e-3), (0.5e-3, 0.4e-3)])
def test_post_supply_worst_of_codes(tmp_path, levels):
    write_wrdata(tmp_path / "supply.dat", ["time", "i(vdd)"], supply_record(*levels))
    figures = figures_of(run_post("post_supply.py", tmp_path, "supply.dat"))
    assert figures == pytest.approx({"idd_0_ma": levels[0] * 1e3, "idd_255_ma": levels[1] * 1e3, "idd_ma": 0.5},
                                    rel=1e-6)


def test_post_supply_windows(tmp_path):
    time = [k * 1e-8 for k in range(401)]
    current = [-1e-3 * t / 4e-6 for t in time]
    write_wrdata(tmp_path / "supply.dat", ["time", "i(vdd)"], [time, current])
    figures = figures_of(run_post("post_supply.py", tmp_path, "supply.dat"))
    assert figures["idd_0_ma"] == pytest.approx(0.375, rel=1e-6)
    assert figures["idd_255_ma"] == pytest.approx(0.875, rel=1e-6)


def test_post_supply_refuses_a_sink(tmp_path):
    time, current = supply_record(0.4e-3, 0.5e-3)
    write_wrdata(tmp_path / "supply.dat", ["time", "i(vdd)"], [time, [-value for value in current]])
    assert_failed(run_post("post_supply.py", tmp_path, "supply.dat"))


def test_post_supply_refuses_a_short_record(tmp_path):
    time, current = supply_record(0.4e-3, 0.5e-3)
    write_wrdata(tmp_path / "supply.dat", ["time", "i(vdd)"], [time[:300], current[:300]])
    assert_failed(run_post("post_supply.py", tmp_path, "supply.dat"))


# failures of every post script
POSTS = {
    "post_linearity.py": ["{file}"],
    "post_steps.py": ["{file}"],
    "post_loop.py": ["{file}"],
    "post_startup.py": ["--levels", "levels.dat", "128={file}"],
    "post_supply.py": ["{file}"],
}


def post_arguments(script, file):
    return [argument.format(file=file) for argument in POSTS[script]]


@pytest.mark.parametrize("script", POSTS)
def test_post_missing_file(tmp_path, script):
    write_wrdata(tmp_path / "levels.dat", ["code", "v(vout)"], [[0, 255, 128], [0.2, 0.455, 0.35]])
    assert_failed(run_post(script, tmp_path, *post_arguments(script, "none.dat")))


@pytest.mark.parametrize("script", POSTS)
def test_post_garbled_file(tmp_path, script):
    write_wrdata(tmp_path / "levels.dat", ["code", "v(vout)"], [[0, 255, 128], [0.2, 0.455, 0.35]])
    (tmp_path / "bad.dat").write_text("time v(vout) v(x)\n0 0.1 0.2\n1e-9 0.1 garbled\n")
    assert_failed(run_post(script, tmp_path, *post_arguments(script, "bad.dat")))


def test_post_needs_signoff_dir(tmp_path):
    write_wrdata(tmp_path / "lin.dat", ["v-sweep", "v(vout)"], [sweep_codes(), ramp({})])
    assert_failed(run_post("post_linearity.py", tmp_path, str(tmp_path / "lin.dat"), signoff_dir=False))
