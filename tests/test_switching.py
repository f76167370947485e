# SHIM switching figure tests

import sys
from pathlib import Path

import pytest
from post_helpers import assert_failed, clock, figures_of, run_post, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from shim_measure import (MeasureError, Update, end_point_lsb, find_update, largest_drop,  # noqa: E402
                          switch_overlap, wrong_way_excursion)

VDD = 1.2
PERIOD = 100
CODES = [0, 255, 127, 128]
LSB = 1e-3
OFFSET = 0.2
VDRV = 0.8
CELL = 0.4
THRESHOLD = 0.3


def run_switching(folder, *args):
    return run_post("post_switching.py", folder, *args)


# clocked record of the settling sequence, 1 ns a sample, clock through mid-rail at 51.5 ns
def level(code):
    return OFFSET + code * LSB


def output(t, codes):
    """Each update steps at its edge. The carry first kicks 2 LSB the right way, then dips 0.7 LSB below its start."""
    edges = [PERIOD * n + 51.5 for n in range(len(codes))]
    passed = [n for n, edge in enumerate(edges) if t >= edge]
    if not passed:
        return OFFSET
    n = passed[-1]
    if n > 0 and (codes[n - 1], codes[n]) == (127, 128):
        since = t - edges[n]
        if since < 2:
            return level(127) + 2 * LSB
        if since < 7:
            return level(127) - 0.7 * LSB
    return level(codes[n])


def supply(t, sags):
    """vdrv sags by sags[0] after the 0 to 255 edge and by sags[1] after the carry, and 300 mV before any edge."""
    if 10 <= t < 20:
        return VDRV - 0.3
    if 152 <= t < 160:
        return VDRV - sags[0]
    if 352 <= t < 356:
        return VDRV - sags[1]
    return VDRV


def gates(t, selected_from, crossing, cross_at):
    """sp, sn of a pair selected from update selected_from on, both at crossing for 3 ns from cross_at."""
    if cross_at <= t < cross_at + 3:
        return crossing, crossing
    if 10 <= t < 20:
        return 0.0, 0.0
    on = t >= PERIOD * selected_from + 51.5
    return (VDRV, 0.0) if on else (0.0, VDRV)


def write_records(folder, pairs, codes=CODES, sags=(0.05, 0.01), drop_column=None, short=False):
    """pairs maps a name to (selected_from, crossing level, crossing time in ns)."""
    times = list(range(PERIOD * len(codes) + 40))
    steps = {"time": [], "v(vout)": [], "v(clk)": []}
    steps.update({f"v(code{bit})": [] for bit in range(7, -1, -1)})
    switching = {"time": [], "clk": [], "vdrv": []}
    for name in pairs:
        for column in ("sp", "sn", "cell", "vth_out", "vth_dump"):
            switching[f"{column}_{name}"] = []

    for t in times:
        n = min((t - 60) // PERIOD + 1, len(codes) - 1)
        code = codes[max(n, 0)]
        steps["time"].append(t * 1e-9)
        steps["v(vout)"].append(output(t, codes))
        steps["v(clk)"].append(clock(t % PERIOD))
        for bit in range(7, -1, -1):
            steps[f"v(code{bit})"].append(VDD if code >> bit & 1 else 0.0)

        switching["time"].append(t * 1e-9)
        switching["clk"].append(clock(t % PERIOD))
        switching["vdrv"].append(supply(t, sags))
        for name, (selected_from, crossing, cross_at) in pairs.items():
            sp, sn = gates(t, selected_from, crossing, cross_at)
            switching[f"sp_{name}"].append(sp)
            switching[f"sn_{name}"].append(sn)
            switching[f"cell_{name}"].append(CELL)
            switching[f"vth_out_{name}"].append(THRESHOLD)
            switching[f"vth_dump_{name}"].append(THRESHOLD)

    if drop_column:
        del switching[drop_column]
    if short:
        switching = {name: column[:-1] for name, column in switching.items()}
    write_wrdata(folder / "settling.dat", list(steps), list(steps.values()))
    write_wrdata(folder / "switching.dat", list(switching), list(switching.values()))


# t8 crosses 50 mV below threshold at the carry, b0 20 mV below on 0 to 255
PAIRS = {"t8": (3, THRESHOLD + CELL - 0.05, 352), "b0": (1, THRESHOLD + CELL - 0.02, 152)}


# helpers of the measurement
def test_end_point_lsb():
    updates = [Update(0.0, 5, 0.1, 0), Update(1.0, 0, 0.2, 1), Update(2.0, 255, 0.455, 2), Update(3.0, 0, 0.9, 3)]
    assert end_point_lsb(updates) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        end_point_lsb(updates[:2])
    with pytest.raises(MeasureError):
        end_point_lsb([Update(0.0, 0, 0.3, 0), Update(1.0, 255, 0.2, 1)])


def test_find_update():
    updates = [Update(float(k), code, 0.0, k) for k, code in enumerate([0, 127, 128, 127, 128])]
    assert find_update(updates, 127, 128) == 2
    assert find_update(updates, 128, 127) == 3
    with pytest.raises(MeasureError):
        find_update(updates, 128, 129)


def test_wrong_way_excursion_both_directions():
    v = [0.0, 0.3, -0.2, 1.0, 0.5]
    assert wrong_way_excursion(v, 0, 4, 0.0, 1) == pytest.approx(0.2)
    assert wrong_way_excursion(v, 0, 4, 0.0, -1) == pytest.approx(1.0)
    assert wrong_way_excursion(v, 3, 4, 0.0, 1) == pytest.approx(-0.5)
    assert wrong_way_excursion(v, 0, 1, 0.0, 1) == 0.0


@pytest.mark.parametrize("direction, first, last", [(0, 0, 1), (2, 0, 1), (1, -1, 2), (1, 2, 1), (1, 0, 5)])
def test_wrong_way_excursion_refuses(direction, first, last):
    with pytest.raises(MeasureError):
        wrong_way_excursion([0.0] * 5, first, last, 0.0, direction)


def test_largest_drop():
    assert largest_drop([0.8, 0.9, 0.75, 0.79, 0.6], 0, 3) == pytest.approx(0.05)
    assert largest_drop([0.8, 0.9, 0.75, 0.79, 0.6], 1, 4) == pytest.approx(0.3)
    assert largest_drop([0.8, 0.9], 0, 1) == 0.0
    with pytest.raises(MeasureError):
        largest_drop([0.8, 0.9], 1, 2)


def pair(gate_out, gate_dump, cell=0.4, threshold=0.3):
    size = len(gate_out)
    return gate_out, gate_dump, [cell] * size, [threshold] * size, [threshold] * size


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_switch_overlap_worst_pair(order):
    pairs = {"a": pair([0.8, 0.68, 0.0], [0.0, 0.69, 0.8]), "b": pair([0.0, 0.66, 0.8], [0.8, 0.6, 0.0])}
    overlap, name, index = switch_overlap({key: pairs[key] for key in order}, 0)
    assert overlap == pytest.approx(-0.04)
    assert (name, index) == ("b", 1)


def test_switch_overlap_takes_the_larger_gate():
    overdrive, _, _ = switch_overlap({"a": pair([0.8, 0.75, 0.0], [0.0, 0.72, 0.8])}, 0)
    assert overdrive == pytest.approx(0.05)
    overdrive, _, _ = switch_overlap({"a": pair([0.0, 0.72, 0.8], [0.8, 0.76, 0.0], cell=0.2)}, 0)
    assert overdrive == pytest.approx(0.26)


def test_switch_overlap_starts_at_first():
    pairs = {"a": pair([0.0, 0.8, 0.8], [0.0, 0.0, 0.0])}
    assert switch_overlap(pairs, 0)[0] == pytest.approx(-0.7)
    assert switch_overlap(pairs, 1)[0] == pytest.approx(0.1)


def test_switch_overlap_refuses():
    with pytest.raises(MeasureError):
        switch_overlap({}, 0)
    with pytest.raises(MeasureError):
        switch_overlap({"a": pair([0.8, 0.8], [0.0, 0.0])}, 2)
    gate_out, gate_dump, cell, vth_out, vth_dump = pair([0.8, 0.8], [0.0, 0.0])
    with pytest.raises(MeasureError):
        switch_overlap({"a": (gate_out, gate_dump, cell[:1], vth_out, vth_dump)}, 0)


# post script
@pytest.mark.parametrize("names", [["t8", "b0"], ["b0", "t8"]])
def test_post_switching(tmp_path, names):
    write_records(tmp_path, {name: PAIRS[name] for name in names})
    figures = figures_of(run_switching(tmp_path, "switching.dat"))
    assert figures == pytest.approx({"switch_overlap_mv": -50.0, "carry_excursion_lsb": 0.7, "vdrv_sag_mv": 50.0,
                                     "vdrv_carry_sag_mv": 10.0}, abs=1e-4)


@pytest.mark.parametrize("sags", [(0.05, 0.01), (0.01, 0.05)])
def test_post_switching_sags(tmp_path, sags):
    write_records(tmp_path, PAIRS, sags=sags)
    figures = figures_of(run_switching(tmp_path, "switching.dat"))
    assert figures["vdrv_sag_mv"] == pytest.approx(50.0, abs=1e-4)
    assert figures["vdrv_carry_sag_mv"] == pytest.approx(sags[1] * 1e3, abs=1e-4)


def test_post_switching_worse_pair_first(tmp_path):
    pairs = {"t8": (3, THRESHOLD + CELL + 0.01, 352), "b0": (1, THRESHOLD + CELL - 0.03, 152)}
    write_records(tmp_path, pairs)
    result = run_switching(tmp_path, "switching.dat")
    assert figures_of(result)["switch_overlap_mv"] == pytest.approx(-30.0, abs=1e-4)
    assert "pair b0" in result.stderr


def test_post_switching_clean_pairs(tmp_path):
    pairs = {"t8": (3, VDRV, 352), "b0": (1, VDRV, 152)}
    write_records(tmp_path, pairs)
    assert figures_of(run_switching(tmp_path, "switching.dat"))["switch_overlap_mv"] == pytest.approx(100.0, abs=1e-4)


@pytest.mark.parametrize("case", ["no carry", "missing column", "short record", "no pairs"])
def test_post_switching_refuses(tmp_path, case):
    if case == "no carry":
        write_records(tmp_path, PAIRS, codes=[0, 255, 128, 127])
    elif case == "missing column":
        write_records(tmp_path, PAIRS, drop_column="vth_dump_b0")
    elif case == "short record":
        write_records(tmp_path, PAIRS, short=True)
    else:
        write_records(tmp_path, {})
    assert_failed(run_switching(tmp_path, "switching.dat"))


def test_post_switching_missing_and_garbled_files(tmp_path):
    write_records(tmp_path, PAIRS)
    assert_failed(run_switching(tmp_path, "none.dat"))
    assert_failed(run_switching(tmp_path, "switching.dat", "--steps", "none.dat"))
    (tmp_path / "bad.dat").write_text("time clk vdrv\n0 0.1 0.2\n1e-9 0.1 garbled\n")
    assert_failed(run_switching(tmp_path, "bad.dat"))
