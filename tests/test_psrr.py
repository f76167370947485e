# SHIM supply rejection tests

import math

import pytest
from post_helpers import assert_failed, figures_of, run_post, write_wrdata

NAMES = ["code", "vdd_dc", "pin_dc", "vout_re", "vout_im", "vdd_re", "vdd_im", "pin_re", "pin_im", "source_re",
         "source_im"]


def row(code, gain, pin_dc=0.7, pin_ac=0.0, source=1e-8, vdd_dc=1.08, phase=0.0, source_im=0.0):
    """One code's row: vout/vdd of magnitude gain at phase (deg), the source's AC current for 1 V across it."""
    vout = gain * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
    return [code, vdd_dc, pin_dc, vout.real, vout.imag, 1.0, 0.0, pin_ac, 0.0, source * (1 - pin_ac), source_im]


def write_rows(folder, rows, name="psrr.dat", names=NAMES):
    return write_wrdata(folder / name, names, [list(column) for column in zip(*rows)])


def run(folder, name="psrr.dat"):
    return run_post("post_psrr.py", folder, name)


def test_known_answer(tmp_path):
    write_rows(tmp_path, [row(0, 0.01, pin_dc=0.68), row(255, 0.1, pin_dc=0.73, pin_ac=0.5, source=2e-8)])
    figures = figures_of(run(tmp_path))
    assert figures["psrr_0_db"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["psrr_255_db"] == pytest.approx(-20.0, abs=1e-4)
    assert figures["psrr_db"] == pytest.approx(-20.0, abs=1e-4)
    assert figures["pin_room_mv"] == pytest.approx(350.0, abs=1e-3)
    assert figures["source_rout_mohm"] == pytest.approx(50.0, rel=1e-6)


def test_worst_in_both_orders(tmp_path):
    for first, second in ((0.05, 0.02), (0.02, 0.05)):
        write_rows(tmp_path, [row(0, first, pin_dc=0.70), row(255, second, pin_dc=0.75)])
        figures = figures_of(run(tmp_path))
        assert figures["psrr_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-4)
        assert figures["pin_room_mv"] == pytest.approx(330.0, abs=1e-3)

        write_rows(tmp_path, [row(255, second, pin_dc=0.75), row(0, first, pin_dc=0.70)])
        assert figures_of(run(tmp_path))["psrr_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-4)


def test_phase_and_sign_of_the_output_do_not_matter(tmp_path):
    write_rows(tmp_path, [row(0, 0.02, phase=180), row(255, 0.02, phase=-75)])
    assert figures_of(run(tmp_path))["psrr_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-4)


def test_source_capacitance_leaves_its_resistance(tmp_path):
    write_rows(tmp_path, [row(0, 0.01, source=1e-8, source_im=5e-8), row(255, 0.01, source=1e-8)])
    assert figures_of(run(tmp_path))["source_rout_mohm"] == pytest.approx(100.0, rel=1e-6)


def test_pin_above_the_supply_reads_negative_room(tmp_path):
    write_rows(tmp_path, [row(0, 0.01, pin_dc=1.10), row(255, 0.01)])
    assert figures_of(run(tmp_path))["pin_room_mv"] == pytest.approx(-20.0, abs=1e-3)


def test_refuses_missing_and_garbled_files(tmp_path):
    assert_failed(run(tmp_path, "none.dat"))

    # a code missing or twice
    write_rows(tmp_path, [row(0, 0.01)], name="one.dat")
    assert_failed(run(tmp_path, "one.dat"))
    write_rows(tmp_path, [row(0, 0.01), row(0, 0.01)], name="twice.dat")
    assert_failed(run(tmp_path, "twice.dat"))

    # no AC on the supply or on vout, as a failed AC run leaves it
    write_rows(tmp_path, [row(0, 0.0), row(255, 0.01)], name="silent.dat")
    assert_failed(run(tmp_path, "silent.dat"))
    silent_supply = [row(0, 0.01), row(255, 0.01)]
    silent_supply[1][5] = 0.0
    write_rows(tmp_path, silent_supply, name="no_supply.dat")
    assert_failed(run(tmp_path, "no_supply.dat"))

    # a source that takes current as the room grows
    write_rows(tmp_path, [row(0, 0.01, source=-1e-8), row(255, 0.01)], name="backwards.dat")
    assert_failed(run(tmp_path, "backwards.dat"))

    # a column missing
    write_rows(tmp_path, [row(0, 0.01)[:-1], row(255, 0.01)[:-1]], name="short.dat", names=NAMES[:-1])
    assert_failed(run(tmp_path, "short.dat"))
    (tmp_path / "text.dat").write_text(" ".join(NAMES) + "\n" + " ".join(["x"] * len(NAMES)) + "\n")
    assert_failed(run(tmp_path, "text.dat"))


def test_refuses_a_run_without_its_folder(tmp_path):
    write_rows(tmp_path, [row(0, 0.01), row(255, 0.01)])
    assert_failed(run_post("post_psrr.py", tmp_path, "psrr.dat", signoff_dir=False))
