# SHIM output noise tests

import math

import pytest
from post_helpers import assert_failed, figures_of, run_post, write_wrdata

FREQ = [10 ** (k / 20) for k in range(0, 141)]


def run(folder, name="noise.dat"):
    return run_post("post_noise.py", folder, name)


def test_flat_density_known_answer(tmp_path):
    write_wrdata(tmp_path / "noise.dat", ["frequency", "density"], [FREQ, [100e-9] * len(FREQ)])
    figures = figures_of(run(tmp_path))
    assert figures["density_1k_nv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["rms_1k_uv"] == pytest.approx(100e-3 * math.sqrt(999), rel=1e-3)
    assert figures["rms_1000k_uv"] == pytest.approx(100e-3 * math.sqrt(1e6 - 1), rel=1e-3)


def test_flicker_density_is_read_where_asked(tmp_path):
    density = [1e-6 / math.sqrt(f) for f in FREQ]
    write_wrdata(tmp_path / "noise.dat", ["frequency", "density"], [FREQ, density])
    figures = figures_of(run(tmp_path))
    assert figures["density_1k_nv"] == pytest.approx(1e3 / math.sqrt(1e3), rel=1e-3)
    assert figures["density_100k_nv"] == pytest.approx(1e3 / math.sqrt(1e5), rel=1e-3)
    assert figures["rms_1k_uv"] == pytest.approx(1.0 * math.sqrt(math.log(1e3)), rel=0.02)


def test_refuses_missing_and_garbled_files(tmp_path):
    assert_failed(run(tmp_path, "none.dat"))
    write_wrdata(tmp_path / "three.dat", ["frequency", "density", "other"], [FREQ, FREQ, FREQ])
    assert_failed(run(tmp_path, "three.dat"))
    write_wrdata(tmp_path / "falling.dat", ["frequency", "density"], [FREQ[::-1], [1e-7] * len(FREQ)])
    assert_failed(run(tmp_path, "falling.dat"))
    write_wrdata(tmp_path / "short.dat", ["frequency", "density"], [FREQ[:80], [1e-7] * 80])
    assert_failed(run(tmp_path, "short.dat"))
