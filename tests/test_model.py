# SHIM model bench tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from logic_bench import search_failures, unknown_outputs  # noqa: E402
from model_measure import (SELECTS, amplifier_parameters, gm_over_id, placement_map, ramp_error_lsb,  # noqa: E402
                           read_sequence_output, select_cells, sequence_wrong_steps, steer_wiring,
                           write_parameters)
from shim_measure import MeasureError  # noqa: E402

LSB = 1.2e-3


# ramp agreement
def test_ramp_error_known_answer():
    codes = list(range(112, 117))
    transistors = [0.7 + LSB * (code - 112) for code in codes]
    model = list(transistors)
    model[2] += 0.3 * LSB
    error, code, lsb = ramp_error_lsb(codes, model, transistors)
    assert error == pytest.approx(0.3, abs=1e-9)
    assert code == 114
    assert lsb == pytest.approx(LSB)


def test_ramp_error_takes_the_larger_magnitude_in_either_order():
    codes = [0, 1, 2, 3]
    transistors = [LSB * code for code in codes]
    for offsets, worst_code in (([0, 0.2, -0.5, 0], 2), ([0, -0.5, 0.2, 0], 1)):
        model = [t + offset * LSB for t, offset in zip(transistors, offsets)]
        error, code, _ = ramp_error_lsb(codes, model, transistors)
        assert error == pytest.approx(0.5)
        assert code == worst_code


def test_ramp_error_counts_in_the_transistors_lsb():
    codes = [0, 1, 2]
    transistors = [0.0, LSB, 2 * LSB]
    model = [0.0, LSB, 4 * LSB]
    assert ramp_error_lsb(codes, model, transistors)[0] == pytest.approx(2.0)
    assert ramp_error_lsb(codes, transistors, model)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("codes, model, transistors", [
    ([0, 1, 2], [0, 1], [0, 1, 2]),
    ([2, 1, 0], [0, 1, 2], [0, 1, 2]),
    ([0, 1, 2], [0, 1, 2], [2, 1, 0]),
    ([0], [0], [0]),
])
def test_ramp_error_refuses_bad_input(codes, model, transistors):
    with pytest.raises(MeasureError):
        ramp_error_lsb(codes, model, transistors)


# amplifier and Rf
def test_amplifier_fit_known_answer():
    current = [k * 4e-6 for k in range(65)]
    vout = [0.6 - 50e-6 + 1140.0 * i for i in current]
    values = amplifier_parameters(current, [0.6] * 65, vout)
    assert values["rf"] == pytest.approx(1140.0, rel=1e-9)
    assert values["vos"] == pytest.approx(-50e-6, abs=1e-12)
    assert values["vref"] == 0.6


@pytest.mark.parametrize("current, vout", [
    ([1e-6, 2e-6, 3e-6], [0.6, 0.601, 0.602]),
    ([0.0, 1e-6, 2e-6], [0.6, 0.599, 0.598]),
    ([0.0, 0.0, 0.0], [0.6, 0.6, 0.6]),
    ([0.0, 1e-6], [0.6, 0.601]),
])
def test_amplifier_fit_refuses_bad_sweeps(current, vout):
    with pytest.raises(MeasureError):
        amplifier_parameters(current, [0.6] * len(current), vout)


# gm/Id
def test_gm_over_id_known_answer():
    assert gm_over_id([0.0, 1e-3], [100e-6, 102e-6]) == pytest.approx(20.0)


@pytest.mark.parametrize("step, currents", [
    ([0.0, 1e-3], [100e-6, 98e-6]),
    ([0.0, 0.0], [100e-6, 102e-6]),
    ([0.0, 1e-3, 2e-3], [1, 2, 3]),
    ([0.0, 1e-3], [0.0, 1e-6]),
])
def test_gm_over_id_refuses_bad_input(step, currents):
    with pytest.raises(MeasureError):
        gm_over_id(step, currents)


# search steps
def test_sequence_wrong_steps_catches_a_fall_and_a_moving_hold():
    codes = [0, 255, 128, 129, 129, 130]
    volts = [0.0, 255 * LSB, 128 * LSB, 129 * LSB, 129.3 * LSB, 128.5 * LSB]
    wrong, details, lsb = sequence_wrong_steps(codes, volts)
    assert lsb == pytest.approx(LSB)
    assert wrong == 2
    assert [(d[0], d[1]) for d in details if not d[3]] == [(129, 129), (129, 130)]


def test_sequence_wrong_steps_needs_both_ends():
    with pytest.raises(MeasureError):
        sequence_wrong_steps([0, 128, 129], [0.0, 0.1, 0.2])
    with pytest.raises(MeasureError):
        sequence_wrong_steps([0, 255], [0.3, 0.0])


# files
def test_read_sequence_output(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("code vout\n112 7.40e-01\n113 7.41e-01\n")
    assert read_sequence_output(path) == ([112, 113], [0.740, 0.741])


@pytest.mark.parametrize("text", ["", "112 0.74\n", "code vout\n", "code vout\n112 nan\n", "code vout\n112\n",
                                  "code vout\n112 0.7 0.8\n", "code vout\nx 0.7\n"])
def test_read_sequence_output_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_sequence_output(path)


def test_read_sequence_output_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_sequence_output(tmp_path / "none.txt")


def parameters(**changes):
    values = {"vref": 0.6, "vos": 0.0, "rf": 1000.0, "unity_hz": 5e6, "phase_margin_deg": 70.0, "gm_id": 20.0}
    values.update({f"i_{name}": 16e-6 if name.startswith("t") else 2 ** int(name[1]) * 1e-6 for name in SELECTS})
    values.update(changes)
    return values


def test_write_parameters_refuses_missing_and_nan(tmp_path):
    values = parameters()
    del values["rf"]
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "p.txt", values)
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "p.txt", parameters(vos=math.nan))


# wiring and placement
STEER = (ROOT / "cells/shim_steer.spice").read_text()
CORE = (ROOT / "cells/shim_core.spice").read_text()


def test_select_cells_reads_the_project_core():
    print("select_cells: the core's steering row")
    switches = select_cells(CORE, STEER)
    assert len(switches) == 19
    assert switches["t1"] == ("c3", 16)
    assert switches["t8"] == ("c5", 16)
    assert switches["b0"] == ("cb0", 1)
    assert switches["b3"] == ("cb3", 8)


def test_select_cells_follows_the_core_wiring():
    print("select_cells: cb0 and cb3 crossed at the steering row's pins")
    crossed = CORE.replace("c15 cb0 cb1 cb2 cb3\n", "c15 cb3 cb1 cb2 cb0\n", 1)
    assert crossed != CORE
    switches = select_cells(crossed, STEER)
    assert switches["b0"] == ("cb3", 1)
    assert switches["b3"] == ("cb0", 8)


def test_steer_wiring_names_each_select_port():
    print("steer_wiring: ports and pairs")
    nets, pairs = steer_wiring(CORE, STEER)
    assert list(nets)[:3] == ["c1", "c2", "c3"]
    assert nets["vss"] == "vss"
    assert pairs["t2"] == ("c4", 16)


def test_select_cells_refuses_missing_and_doubled_selects():
    print("select_cells: a pair missing, a pair doubled, no steering row, a short instance")
    with pytest.raises(MeasureError, match="no switch pair"):
        select_cells(CORE, STEER.replace("xsb0 cb0", "* xsb0 cb0"))
    with pytest.raises(MeasureError, match="two switch pairs"):
        select_cells(CORE, STEER.replace(".ends shim_steer", "xst1 c4 spt1 snt1 vg vout vss shim_switch weight=16\n.ends shim_steer"))
    with pytest.raises(MeasureError, match="0 steering rows"):
        select_cells(CORE.replace("shim_steer", "shim_other"), STEER)
    with pytest.raises(MeasureError, match="nodes for"):
        select_cells(CORE.replace(" vdd vss shim_steer", " vdd shim_steer"), STEER)


def test_placement_map_names_each_unit_by_select():
    switches = {name: (f"cell_{name}", 1) for name in SELECTS}
    text = "row column cell\n" + "".join(f"0 {k} cell_{name}\n" for k, name in enumerate(SELECTS)) + "1 0 dummy\n"
    rows = placement_map(text, switches)
    assert rows[0] == (0, 0, 0)
    assert rows[18] == (0, 18, 18)
    assert rows[19] == (1, 0, -1)


@pytest.mark.parametrize("text", ["0 0 c1\n", "row column cell\n0 x c1\n", "row column cell\n0 0 cell_t1\n"])
def test_placement_map_refuses_bad_maps(text):
    switches = {name: (f"cell_{name}", 1) for name in SELECTS}
    with pytest.raises(MeasureError):
        placement_map(text, switches)


# logic bench summaries
def test_search_failures_reads_the_summary():
    text = "FAIL at 5 ns: step 1 -> 2 moved -1.000 LSB\nshim_logic_tb: 10 updates, 20 checks, 1 failures\n"
    assert search_failures(text) == (1, 20)


@pytest.mark.parametrize("text", ["", "shim_logic_tb: 10 updates, 20 checks, 1 failures\n",
                                  "shim_logic_tb: 10 updates, 5 checks, 0 failures\n",
                                  "shim_logic_tb: 10 updates, 20 checks, 0 failures\n" * 2])
def test_search_failures_refuses_bad_summaries(text):
    with pytest.raises(MeasureError):
        search_failures(text)


def test_unknown_outputs_reads_the_summary():
    bits = "0" * 17 + "11"
    assert unknown_outputs(f"shim_reset_tb: unknown outputs 3 (selects {bits}, model output 1)\n") == 3
    with pytest.raises(MeasureError):
        unknown_outputs(f"shim_reset_tb: unknown outputs 0 (selects {bits}, model output 0)\n")
    with pytest.raises(MeasureError):
        unknown_outputs("")


# the model itself
def run_model(tmp_path, codes, values, *plusargs):
    write_parameters(tmp_path / "p.txt", values)
    (tmp_path / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    program = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/shim_dac_model.sv"),
                    str(ROOT / "bench/model_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+shim_params={tmp_path / 'p.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}", f"+out={tmp_path / 'out.txt'}", *plusargs],
                            capture_output=True, text=True)
    print(result.stdout)
    return result, tmp_path / "out.txt"


def test_model_known_answer(tmp_path):
    values = parameters(vos=1e-3, rf=1000.0)
    result, out = run_model(tmp_path, [0, 1, 16, 255], values)
    assert result.returncode == 0
    codes, volts = read_sequence_output(out)
    assert codes == [0, 1, 16, 255]
    assert volts[0] == pytest.approx(0.601, abs=1e-6)
    assert volts[1] == pytest.approx(0.601 + 1e-3, abs=1e-6)
    assert volts[2] == pytest.approx(0.601 + 16e-3, abs=1e-6)
    assert volts[3] == pytest.approx(0.601 + 15 * 16e-3 + 15e-3, abs=1e-6)


def test_model_gradient_lowers_the_units_on_the_high_side(tmp_path):
    values = parameters(rf=1000.0, gm_id=20.0)
    rows = "".join(f"0 {k} {k}\n" for k in range(19))
    (tmp_path / "map.txt").write_text(rows)
    result, out = run_model(tmp_path, [0, 16, 240, 241], values, f"+shim_placement={tmp_path / 'map.txt'}",
                            "+gradient_x_mv=19")
    assert result.returncode == 0
    _, volts = read_sequence_output(out)

    # t1 sits at column 0, 9 mV below the centre; b0 at column 15, 6 mV above it
    assert volts[1] - volts[0] == pytest.approx(16e-3 * (1 + 20 * 9e-3), rel=1e-6)
    assert volts[3] - volts[2] == pytest.approx(1e-3 * (1 - 20 * 6e-3), rel=1e-6)


def test_model_refuses_a_short_parameter_file(tmp_path):
    values = parameters()
    result, _ = run_model(tmp_path, [0], values)
    assert result.returncode == 0
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(lines[:-1]) + "\n")
    result = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+shim_params={tmp_path / 'p.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}", f"+out={tmp_path / 'out2.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
