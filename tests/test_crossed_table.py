# SHIM crossed-corner table tests

import subprocess
import sys

from post_helpers import ROOT

SCRIPT = ROOT / "bench" / "crossed_table.py"


def table(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_rows_and_misses_by_bench(tmp_path):
    (tmp_path / "ss_hot_low_supply_wcs.bias_loops.log").write_text(
        "bias_loops ss_hot_low_supply_wcs: reference_phase_margin_deg=61.9\n"
        "row reference_phase_margin, met on the schematic: 61.9 deg (at least 45) at ss_hot_low_supply_wcs\n")
    (tmp_path / "ff_hot_low_supply_wcs.linearity.log").write_text(
        "linearity ff_hot_low_supply_wcs: cell_margin_mv=-29.7, dnl_abs_lsb=0.0046\n"
        "row cell_margin, missed on the schematic: -29.7 mV (at least 50) at ff_hot_low_supply_wcs\n")
    result = table(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "| ss_hot_low_supply_wcs | bias_loops | reference_phase_margin_deg=61.9 | none |" in lines
    assert "| ff_hot_low_supply_wcs | linearity | cell_margin_mv=-29.7, dnl_abs_lsb=0.0046 | cell_margin -29.7 mV (at least 50) |" in lines


def test_run_without_figures_fails(tmp_path):
    (tmp_path / "tt.psrr.log").write_text("Error: the operating point could not be simulated\n")
    result = table(tmp_path)
    assert result.returncode != 0
    assert "tt psrr" in result.stdout


def test_log_without_bench_fails(tmp_path):
    (tmp_path / "tt_psrr.log").write_text("psrr tt: psrr_db=-52.8\n")
    result = table(tmp_path)
    assert result.returncode != 0
    assert "not named CORNER.BENCH.log" in result.stdout


def test_garbled_figures_fail(tmp_path):
    (tmp_path / "tt.loop.log").write_text("loop tt: phase margin was fine\n")
    result = table(tmp_path)
    assert result.returncode != 0
