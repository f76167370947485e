# SHIM saturation margin tests

import sys
from pathlib import Path

import pytest
from post_helpers import assert_failed, figures_of, run_post

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from make_margins import block_devices, probed_devices  # noqa: E402

NAMES = [vector for vector, _, _ in probed_devices()]


def write_margins(path, code, values):
    names = ["code"] + list(values)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        handle.write(" ".join(f"{value:.6e}" for value in [code] + list(values.values())) + "\n")


def margins(base=200.0, **changes):
    values = {name: base for name in NAMES}
    values.update(changes)
    return values


def run(folder, *files):
    return run_post("post_margins.py", folder, *files)


# probes from the cells
def test_probes_cover_every_mos_but_marked_triode():
    text = """* cell
* mirror: 5 uA
xa d g s b sg13_lv_nmos w=1u l=1u
* triode: a resistor-like device, its Vds is meant to be small
* and a second comment line
xb d g s b sg13_lv_pmos w=1u l=1u
xr a b b rppd w=1u l=1u
XC d g s b sg13_lv_pmos w=1u l=1u m=2
* a comment after a device line
* triode: the next device only
xd d g s b sg13_lv_nmos w=1u l=1u

xe d g s b sg13_lv_nmos w=1u l=1u
"""
    devices, triode = block_devices(text, "bias", "xdut.xcore.xbias")
    assert devices == [("bias_xa", "xdut.xcore.xbias.xa", "nmos"), ("bias_xc", "xdut.xcore.xbias.xc", "pmos"),
                       ("bias_xe", "xdut.xcore.xbias.xe", "nmos")]
    assert triode == ["bias_xb", "bias_xd"]


def test_probes_hold_the_cells_and_blocks():
    assert {"cell_unit", "cell_cascode", "cell_switch_out", "cell_switch_dump", "amp_xout"} <= set(NAMES)
    assert any(name.startswith("bias_") for name in NAMES)


# figures
def test_known_margins(tmp_path):
    write_margins(tmp_path / "m0.dat", 0, margins(cell_unit=90, cell_cascode=80, cell_switch_dump=70,
                                                  cell_switch_out=-400, amp_xout=150))
    write_margins(tmp_path / "m255.dat", 255, margins(cell_unit=95, cell_cascode=85, cell_switch_dump=-400,
                                                      cell_switch_out=60, amp_xout=40))
    result = figures_of(run(tmp_path, "m0.dat", "m255.dat"))
    assert result == {"unit_margin_mv": 90, "cascode_margin_mv": 80, "switch_margin_mv": 60,
                      "cell_margin_mv": 60, "bias_margin_mv": 40, "output_margin_255_mv": 40}


@pytest.mark.parametrize("order", [("m0.dat", "m255.dat"), ("m255.dat", "m0.dat")])
@pytest.mark.parametrize("worst_at", [0, 255])
def test_worst_of_codes_and_devices(tmp_path, order, worst_at):
    bias = [name for name in NAMES if name.startswith("bias_")]
    low = {bias[0]: 12.5, bias[-1]: 30.0}
    write_margins(tmp_path / "m0.dat", 0, margins(**(low if worst_at == 0 else {})))
    write_margins(tmp_path / "m255.dat", 255, margins(**(low if worst_at == 255 else {})))
    result = run(tmp_path, *order)
    assert figures_of(result)["bias_margin_mv"] == 12.5
    assert f"{bias[0]} at code {worst_at}" in result.stderr


def test_negative_margin_is_reported(tmp_path):
    write_margins(tmp_path / "m0.dat", 0, margins(cell_cascode=-20))
    write_margins(tmp_path / "m255.dat", 255, margins())
    assert figures_of(run(tmp_path, "m0.dat", "m255.dat"))["cell_margin_mv"] == -20


# refusals
def test_refuses_a_missing_probe(tmp_path):
    values = margins()
    values.pop("amp_xout")
    write_margins(tmp_path / "m0.dat", 0, values)
    write_margins(tmp_path / "m255.dat", 255, margins())
    assert_failed(run(tmp_path, "m0.dat", "m255.dat"))


def test_refuses_an_unknown_probe(tmp_path):
    write_margins(tmp_path / "m0.dat", 0, margins(bias_xgone=100))
    write_margins(tmp_path / "m255.dat", 255, margins())
    assert_failed(run(tmp_path, "m0.dat", "m255.dat"))


@pytest.mark.parametrize("codes", [(0,), (0, 0), (0, 128)])
def test_refuses_wrong_codes(tmp_path, codes):
    files = []
    for index, code in enumerate(codes):
        write_margins(tmp_path / f"m{index}.dat", code, margins())
        files.append(f"m{index}.dat")
    assert_failed(run(tmp_path, *files))


def test_refuses_missing_and_garbled_files(tmp_path):
    write_margins(tmp_path / "m0.dat", 0, margins())
    assert_failed(run(tmp_path, "m0.dat", "none.dat"))
    (tmp_path / "bad.dat").write_text("code cell_unit\n255 garbled\n")
    assert_failed(run(tmp_path, "m0.dat", "bad.dat"))
