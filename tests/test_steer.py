# SHIM steering row: merged netlist, switch overlap and the probes that reach into the row

import re
import sys
from pathlib import Path

import pytest
from post_helpers import assert_failed, figures_of, run_post, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merged_netlist import NetlistError, flatten, merge_block, read_subcircuits  # noqa: E402

# a row of one driver stage and one pair, with a parameter on the pair
SCHEMATIC = """* small row
.subckt row c t vg vout vdrv vss
xd1 vdrv vss t sp sn stage
xs1 c sp sn vg vout vss pair weight=4
.ends row

.subckt stage vdrv vss in sp sn
xpu sp in vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xpd sp in mid vss sg13_lv_nmos w=0.5u l=0.13u
xpm mid sn vss vss sg13_lv_nmos w=0.5u l=0.13u
xsn sn sp vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends stage

.subckt pair c sp sn vg vdump vss weight=1
xout vg sp c vss sg13_lv_nmos w=0.5u l=1u m={weight}
xdump vdump sn c vss sg13_lv_nmos w=0.5u l=1u m={weight}
.ends pair
"""

RAW = """* NGSPICE file created from row.ext - technology: ihp-sg13g2

X0 vdrv t sp vdrv sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X1 c sp vg vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1u M=4
X2 vout sn c vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1u M=4
X3 xd1_xpd/S t sp vss sg13_lv_nmos w=0.5u l=0.13u
X4 vss sn xd1_xpd/S vss sg13_lv_nmos w=0.5u l=0.13u
X5 vss sp sn vss sg13_lv_nmos w=0.6u l=0.13u
C0 sp vss 2.5f
C1 xd1_xpd/S sn 0.5f
C2 c vss 1f
"""


# flattening the schematic
def test_flatten_names_devices_and_inner_nets_by_path():
    print("flatten: paths, parameters and inner nets")
    ports, devices = flatten(read_subcircuits(SCHEMATIC), "row")
    assert ports == ["c", "t", "vg", "vout", "vdrv", "vss"]
    found = {path: (nodes, w, l, m) for path, nodes, _, w, l, m in devices}
    assert found["xs1.xout"] == (["vg", "sp", "c", "vss"], pytest.approx(0.5e-6), pytest.approx(1e-6), 4)
    assert found["xd1.xpd"][0] == ["sp", "t", "xd1.mid", "vss"]
    assert len(devices) == 6


def test_flatten_refuses_a_missing_cell():
    print("flatten: no such top cell")
    with pytest.raises(NetlistError, match="no .subckt"):
        flatten(read_subcircuits(SCHEMATIC), "shim_steer")


# merging the extraction
def test_merge_block_names_lines_by_schematic_path():
    print("merge_block: names, swapped drain and source, inner nets, junctions dropped")
    text, multipliers, total = merge_block(RAW, SCHEMATIC, "row")
    lines = text.splitlines()
    assert lines[0] == ".subckt row c t vg vout vdrv vss"
    assert lines[-1] == ".ends row"
    assert "xs1.xout c sp vg vss sg13_lv_nmos w=0.5u l=1u m=4" in lines
    assert "xs1.xdump vout sn c vss sg13_lv_nmos w=0.5u l=1u m=4" in lines
    assert "xd1.xpd xd1.mid t sp vss sg13_lv_nmos w=0.5u l=0.13u" in lines
    assert "C1 xd1.mid sn 5e-16" in lines
    assert multipliers["xs1.xout"] == 4 and multipliers["xd1.xsn"] == 1
    assert not any(word.startswith(("ad=", "as=", "pd=", "ps=")) for line in lines for word in line.split())
    assert total == pytest.approx(4e-15, rel=1e-9)


def test_merge_block_refuses_wrong_multiplier():
    print("merge_block: the out switch drawn with 3 fingers")
    with pytest.raises(NetlistError, match="M=3 in the layout, m=4"):
        merge_block(RAW.replace("X1 c sp vg vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1u M=4",
                                "X1 c sp vg vss sg13_lv_nmos w=0.5u l=1u M=3"), SCHEMATIC, "row")


def test_merge_block_refuses_a_miswired_gate():
    print("merge_block: the dump switch gated by sp")
    with pytest.raises(NetlistError, match="xs1.xdump"):
        merge_block(RAW.replace("X2 vout sn c", "X2 vout sp c"), SCHEMATIC, "row")


def test_merge_block_refuses_an_extra_device():
    print("merge_block: a device the schematic lacks")
    with pytest.raises(NetlistError, match="match no schematic device"):
        merge_block(RAW + "X9 vss t vss vss sg13_lv_nmos w=0.5u l=1u\n", SCHEMATIC, "row")


def test_merge_block_refuses_missing_port():
    print("merge_block: vout never reached")
    with pytest.raises(NetlistError, match="ports missing"):
        merge_block(RAW.replace("X2 vout ", "X2 voutx "), SCHEMATIC, "row")


def test_merge_block_refuses_garbled_capacitor():
    print("merge_block: capacitor without a value")
    with pytest.raises(NetlistError, match="number"):
        merge_block(RAW.replace("2.5f", "lots"), SCHEMATIC, "row")


def test_project_row_flattens_to_every_device():
    print("flatten: the project's steering row")
    ports, devices = flatten(read_subcircuits((ROOT / "cells/shim_steer.spice").read_text()), "shim_steer")
    assert len(ports) == 43 and ports[-5:] == ["vg", "vout", "vdrv", "vdd", "vss"]
    assert len(devices) == 19 * 12 + 4 * 2
    multipliers = {path: m for path, _, _, _, _, m in devices}
    assert multipliers["xst1.xout"] == 16 and multipliers["xsb0.xdump"] == 1 and multipliers["xsb3.xout"] == 8

    # every binary line carries the gates of a unary one
    for bit, weight in enumerate((1, 2, 4, 8)):
        assert multipliers[f"xsb{bit}.xout"] + multipliers[f"xlb{bit}.xsp"] == 16
        assert multipliers[f"xsb{bit}.xdump"] + multipliers[f"xlb{bit}.xsn"] == 16
    nodes = {path: nets for path, nets, *_ in devices}
    assert nodes["xlb0.xsp"] == ["vss", "spb0", "vss", "vss"] and nodes["xlb3.xsn"] == ["vss", "snb3", "vss", "vss"]


# switch overlap through the carry
PAIRS = ("t8", "b0")


def write_carry(folder, gates, name="steer_carry.dat", drop=None):
    """Two pairs on a cell at 0.2 V with 0.3 V thresholds; gates maps a pair to its (sp, sn) lists."""
    length = len(next(iter(gates.values()))[0])
    names, columns = ["time", "vdrv"], [[k * 1e-9 for k in range(length)], [0.8] * length]
    for pair in PAIRS:
        sp, sn = gates[pair]
        for column, values in (("sp", sp), ("sn", sn), ("cell", [0.2] * length), ("vth_out", [0.3] * length),
                               ("vth_dump", [0.3] * length)):
            if f"{column}_{pair}" == drop:
                continue
            names.append(f"{column}_{pair}")
            columns.append(values)
    return write_wrdata(folder / name, names, columns)


def run_steer(folder, *args, signoff_dir=True):
    return run_post("post_steer.py", folder, *args, signoff_dir=signoff_dir)


def test_overlap_known_answer(tmp_path):
    print("post_steer: t8's gates cross 20 mV above threshold, b0's 60 mV")
    gates = {"t8": ([0.8, 0.52, 0.0], [0.0, 0.52, 0.8]), "b0": ([0.8, 0.56, 0.0], [0.0, 0.56, 0.8])}
    figures = figures_of(run_steer(tmp_path, write_carry(tmp_path, gates).name))
    assert figures["switch_overlap_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["overlap_t8_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["overlap_b0_mv"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("worse", PAIRS)
def test_overlap_takes_the_worse_pair_in_both_orders(tmp_path, worse):
    print(f"post_steer: {worse} crosses 30 mV below threshold")
    gates = {pair: ([0.8, 0.56, 0.0], [0.0, 0.56, 0.8]) for pair in PAIRS}
    gates[worse] = ([0.8, 0.47, 0.0], [0.0, 0.47, 0.8])
    figures = figures_of(run_steer(tmp_path, write_carry(tmp_path, gates).name))
    assert figures["switch_overlap_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_overlap_takes_the_larger_gate_of_a_pair(tmp_path):
    print("post_steer: sp leads sn, the larger overdrive counts")
    gates = {pair: ([0.8, 0.7, 0.0], [0.0, 0.4, 0.8]) for pair in PAIRS}
    figures = figures_of(run_steer(tmp_path, write_carry(tmp_path, gates).name))
    assert figures["switch_overlap_mv"] == pytest.approx(200.0, abs=1e-6)


def test_missing_column_fails(tmp_path):
    print("post_steer: b0 without its dump threshold")
    gates = {pair: ([0.8, 0.56, 0.0], [0.0, 0.56, 0.8]) for pair in PAIRS}
    assert_failed(run_steer(tmp_path, write_carry(tmp_path, gates, drop="vth_dump_b0").name))


def test_missing_and_garbled_files_fail(tmp_path):
    print("post_steer: no file, then text in a number field")
    assert_failed(run_steer(tmp_path, "steer_carry.dat"))
    gates = {pair: ([0.8, 0.56, 0.0], [0.0, 0.56, 0.8]) for pair in PAIRS}
    path = write_carry(tmp_path, gates)
    path.write_text(path.read_text().replace("5.60000000e-01", "oops", 1))
    assert_failed(run_steer(tmp_path, path.name))


def test_no_run_folder_fails(tmp_path):
    print("post_steer: SIGNOFF_DIR unset")
    gates = {pair: ([0.8, 0.56, 0.0], [0.0, 0.56, 0.8]) for pair in PAIRS}
    assert_failed(run_steer(tmp_path, write_carry(tmp_path, gates).name, signoff_dir=False))


# probes that reach into the row
def row_pairs():
    text = (ROOT / "cells/shim_steer.spice").read_text()
    return dict(re.findall(r"^xs(t\d+|b\d+)\s+(\S+)\s", text, re.M))


def test_settling_bench_reads_each_select_on_its_own_cell():
    print("settling.sp: cell node of each select as the steering row wires it")
    text = (ROOT / "bench/settling.sp").read_text()
    probes = dict(re.findall(r"^let cell_(t\d+|b\d+) = v\(xdut\.xcore\.(\w+)\)", text, re.M))
    assert probes == row_pairs()


def test_steer_bench_reads_each_select_on_its_own_cell():
    print("steer_carry.sp: cell node of each switching select")
    text = (ROOT / "bench/steer_carry.sp").read_text()
    probes = dict(re.findall(r"^let cell_(t\d+|b\d+) = v\((\w+)\)", text, re.M))
    pairs = row_pairs()
    assert probes == {select: pairs[select] for select in probes}
    assert set(probes) == {"t8", "b0", "b1", "b2", "b3"}
