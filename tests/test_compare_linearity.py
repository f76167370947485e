# SHIM linearity comparison tests

import pytest
from post_helpers import assert_failed, figures_of, run_post, write_wrdata

LSB = 1.2e-3
OFFSET = 0.3


def staircase(path, moves=None):
    """Ideal 256-code levels with chosen codes moved by a number of LSB."""
    moves = moves or {}
    volts = [OFFSET + LSB * (code + moves.get(code, 0.0)) for code in range(256)]
    return write_wrdata(path, ["code", "vout"], [list(range(256)), volts])


def compare(tmp_path, reference, candidate):
    return run_post("compare_linearity.py", tmp_path, str(reference), str(candidate), signoff_dir=False)


def test_known_move(tmp_path):
    reference = staircase(tmp_path / "reference.dat")
    candidate = staircase(tmp_path / "candidate.dat", {100: 0.02})
    figures = figures_of(compare(tmp_path, reference, candidate))
    assert figures["level_lsb"] == pytest.approx(0.02, rel=1e-3)
    assert figures["level_code"] == 100
    assert figures["dnl_lsb"] == pytest.approx(0.02, rel=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.02, rel=1e-3)
    assert figures["dnl_abs_change_lsb"] == pytest.approx(0.02, rel=1e-3)


def test_lower_candidate_reads_negative_change(tmp_path):
    reference = staircase(tmp_path / "reference.dat", {100: 0.05})
    candidate = staircase(tmp_path / "candidate.dat")
    figures = figures_of(compare(tmp_path, reference, candidate))
    assert figures["level_lsb"] == pytest.approx(0.05, rel=1e-3)
    assert figures["dnl_abs_change_lsb"] == pytest.approx(-0.05, rel=1e-3)
    assert figures["inl_abs_change_lsb"] == pytest.approx(-0.05, rel=1e-3)


@pytest.mark.parametrize("moves, code", [({50: 0.01, 200: -0.03}, 200), ({50: -0.03, 200: 0.01}, 50)])
def test_worst_code_either_order(tmp_path, moves, code):
    reference = staircase(tmp_path / "reference.dat")
    candidate = staircase(tmp_path / "candidate.dat", moves)
    figures = figures_of(compare(tmp_path, reference, candidate))
    assert figures["level_lsb"] == pytest.approx(0.03, rel=1e-3)
    assert figures["level_code"] == code
    assert figures["dnl_lsb"] == pytest.approx(0.03, rel=1e-3)


def test_run_folder(tmp_path):
    (tmp_path / "reference").mkdir()
    staircase(tmp_path / "reference" / "linearity.dat")
    candidate = staircase(tmp_path / "candidate.dat", {7: 0.004})
    figures = figures_of(compare(tmp_path, tmp_path / "reference", candidate))
    assert figures["level_lsb"] == pytest.approx(0.004, rel=1e-3)


def test_refuses_missing_run(tmp_path):
    assert_failed(compare(tmp_path, staircase(tmp_path / "reference.dat"), tmp_path / "none"))


def test_refuses_garbled_run(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("code vout\n0 0.3\n1 x\n")
    assert_failed(compare(tmp_path, staircase(tmp_path / "reference.dat"), garbled))


def test_refuses_other_codes(tmp_path):
    reference = staircase(tmp_path / "reference.dat")
    short = write_wrdata(tmp_path / "short.dat", ["code", "vout"], [list(range(128)), [0.3] * 128])
    assert_failed(compare(tmp_path, reference, short))
