# SHIM array measurement and netlist tests

import subprocess
import sys
from pathlib import Path

import pytest
from post_helpers import assert_failed, figures_of, run_post

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merged_netlist import NetlistError, merge, number  # noqa: E402

UNARY = [f"c{k}" for k in range(1, 16)]
BINARY = {"cb0": 1, "cb1": 2, "cb2": 4, "cb3": 8}
UNIT = 1e-6


# write and run helpers
def write_currents(folder, currents, name="array_currents.dat"):
    names = [f"i(v{cell})" for cell in currents]
    path = folder / name
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in currents.values()) + "\n")
    return path


def nominal(**changes):
    currents = {cell: 16 * UNIT for cell in UNARY} | {cell: weight * UNIT for cell, weight in BINARY.items()}
    currents.update({cell: value * UNIT for cell, value in changes.items()})
    return currents


def run_array(folder, *args, signoff_dir=True):
    return run_post("post_array.py", folder, *args, signoff_dir=signoff_dir)


# cell errors against the mean unit current
def test_exact_array_reads_zero(tmp_path):
    print("post_array: every cell exact")
    write_currents(tmp_path, nominal())
    figures = figures_of(run_array(tmp_path, "array_currents.dat"))
    assert figures["unit_current_ua"] == pytest.approx(1.0, rel=1e-9)
    assert figures["unary_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["binary_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_one_heavy_cell(tmp_path):
    print("post_array: c5 half a unit heavy")
    write_currents(tmp_path, nominal(c5=16.5))
    figures = figures_of(run_array(tmp_path, "array_currents.dat"))
    unit = 255.5 / 255
    assert figures["unit_current_ua"] == pytest.approx(unit, rel=1e-6)
    assert figures["unary_error_lsb"] == pytest.approx(16.5 / unit - 16, rel=1e-4)
    assert figures["binary_error_lsb"] == pytest.approx(8 - 8 / unit, rel=1e-4)


@pytest.mark.parametrize("light, heavy", [("c3", "c12"), ("c12", "c3")])
def test_worst_unary_in_both_orders(tmp_path, light, heavy):
    print(f"post_array: {light} 0.4 light, {heavy} 0.3 heavy")
    write_currents(tmp_path, nominal(**{light: 15.6, heavy: 16.3}))
    figures = figures_of(run_array(tmp_path, "array_currents.dat"))
    unit = 254.9 / 255
    assert figures["unary_error_lsb"] == pytest.approx(16 - 15.6 / unit, rel=1e-4)


@pytest.mark.parametrize("light, heavy", [("cb1", "cb3"), ("cb3", "cb1")])
def test_worst_binary_in_both_orders(tmp_path, light, heavy):
    print(f"post_array: {light} 0.2 light, {heavy} 0.1 heavy")
    weights = {light: BINARY[light] - 0.2, heavy: BINARY[heavy] + 0.1}
    write_currents(tmp_path, nominal(**weights))
    figures = figures_of(run_array(tmp_path, "array_currents.dat"))
    unit = 254.9 / 255
    assert figures["binary_error_lsb"] == pytest.approx(BINARY[light] - weights[light] / unit, rel=1e-4)


# refused inputs
def test_missing_file_fails(tmp_path):
    print("post_array: no file")
    assert_failed(run_array(tmp_path, "array_currents.dat"))


def test_missing_cell_fails(tmp_path):
    print("post_array: no column for c9")
    currents = nominal()
    del currents["c9"]
    write_currents(tmp_path, currents)
    assert_failed(run_array(tmp_path, "array_currents.dat"))


def test_garbled_file_fails(tmp_path):
    print("post_array: text in a number field")
    path = write_currents(tmp_path, nominal())
    path.write_text(path.read_text().replace("1.6000000000e-05", "oops", 1))
    assert_failed(run_array(tmp_path, "array_currents.dat"))


def test_source_current_sign_fails(tmp_path):
    print("post_array: currents of the wrong sign")
    write_currents(tmp_path, {cell: -value for cell, value in nominal().items()})
    assert_failed(run_array(tmp_path, "array_currents.dat"))


def test_no_run_folder_fails(tmp_path):
    print("post_array: SIGNOFF_DIR unset")
    write_currents(tmp_path, nominal())
    assert_failed(run_array(tmp_path, "array_currents.dat", signoff_dir=False))


# merged netlist
SCHEMATIC = """* two-cell array
.subckt shim_array vss vbn vbc c1 cb0
xu1 s1 vbn vss vss sg13_lv_nmos w=4u l=2u m=2
xc1 c1 vbc s1 vss sg13_lv_nmos w=2u l=1u m=2
xub0 sb0 vbn vss vss sg13_lv_nmos w=4u l=2u m=1
xcb0 cb0 vbc sb0 vss sg13_lv_nmos w=2u l=1u m=1
.ends shim_array
"""

RAW = """* NGSPICE file created from shim_array.ext - technology: ihp-sg13g2

X0 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u M=5
X1 unit_0_1/S vbn vss vss sg13_lv_nmos ad=2.72p pd=8.68u as=9p ps=40u w=4u l=2u M=2
X2 c1 vbc unit_0_1/S vss sg13_lv_nmos ad=1.36p pd=4.68u as=0 ps=0 w=2u l=1u M=2
X3 unit_0_0/S vbn vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=2u
X4 cb0 vbc unit_0_0/S vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u
C0 c1 cb0 0.5f
C1 unit_0_1/S vss 1.5f
C2 vbn vss 250a
"""


def test_merge_wraps_and_renames():
    print("merged_netlist: two cells, one dummy line")
    text, counts, total = merge(RAW, SCHEMATIC)
    lines = text.splitlines()
    assert lines[0] == ".subckt shim_array vss vbn vbc c1 cb0"
    assert lines[-1] == ".ends shim_array"
    assert counts == {"c1": 2, "cb0": 1}
    assert "xu1 s1 vbn vss vss sg13_lv_nmos w=4u l=2u m=2" in lines
    assert "xc1 c1 vbc s1 vss sg13_lv_nmos w=2u l=1u m=2" in lines
    assert "xcb0 cb0 vbc sb0 vss sg13_lv_nmos w=2u l=1u" in lines
    assert "xdummy1 vss vss vss vss sg13_lv_nmos w=2u l=1u m=5" in lines
    assert not any(word.startswith(("ad=", "as=", "pd=", "ps=")) for line in lines for word in line.split())
    assert total == pytest.approx(2.25e-15, rel=1e-9)


def test_merge_refuses_wrong_count():
    print("merged_netlist: c1 drawn with 3 units")
    with pytest.raises(NetlistError, match="M=2"):
        merge(RAW.replace("w=2u l=1u M=2", "w=2u l=1u M=3"), SCHEMATIC)


def test_merge_refuses_unmerged_cell():
    print("merged_netlist: c1 cascodes on two lines")
    raw = RAW.replace("X2 c1 vbc unit_0_1/S vss sg13_lv_nmos ad=1.36p pd=4.68u as=0 ps=0 w=2u l=1u M=2",
                      "X2 c1 vbc unit_0_1/S vss sg13_lv_nmos w=2u l=1u\nX5 c1 vbc unit_0_1/S vss sg13_lv_nmos w=2u l=1u")
    with pytest.raises(NetlistError, match="2 cascode lines"):
        merge(raw, SCHEMATIC)


def test_merge_refuses_stray_device():
    print("merged_netlist: a device that is neither cell nor dummy")
    with pytest.raises(NetlistError, match="neither"):
        merge(RAW + "X9 c1 vbn vss vss sg13_lv_nmos w=4u l=2u\n", SCHEMATIC)


def test_merge_refuses_missing_port():
    print("merged_netlist: cb0 never reached")
    raw = RAW.replace("X4 cb0 ", "X4 cbx ").replace("C0 c1 cb0", "C0 c1 cbx")
    with pytest.raises(NetlistError):
        merge(raw, SCHEMATIC)


def test_merge_refuses_garbled_capacitor():
    print("merged_netlist: capacitor without a value")
    with pytest.raises(NetlistError, match="number"):
        merge(RAW.replace("250a", "lots"), SCHEMATIC)


def test_numbers():
    print("merged_netlist: SPICE suffixes")
    assert number("0.94065f") == pytest.approx(0.94065e-15)
    assert number("250a") == pytest.approx(2.5e-16)
    assert number("1.2p") == pytest.approx(1.2e-12)
    assert number("2u") == pytest.approx(2e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("16") == 16


def test_merge_command_fails_on_missing_input(tmp_path):
    print("merged_netlist: no raw netlist")
    result = subprocess.run([sys.executable, "layout/merged_netlist.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "merged_netlist.py" in result.stderr
    assert not (tmp_path / "out.spice").exists()
