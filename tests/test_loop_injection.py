# SHIM loop-gain injection test

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from post_helpers import run_loop_deck

ROOT = Path(__file__).resolve().parents[1]

# two-pole loop: inverting gain A0, poles at 1 kHz and 1 MHz, feedback factor 0.5
A0 = 1000.0
POLES = (1e3, 1e6)
BETA = 0.5


def exact(frequency):
    gain = A0 * BETA
    for pole in POLES:
        gain /= 1 + 1j * frequency / pole
    return gain


def deck(control):
    return f"""loop-gain injection test
* amplifier: inverting VCVS and two RC poles, then a unity buffer
e1 a 0 0 vn {A0}
r1 a b 1k
c1 b 0 {1 / (2 * math.pi * 1e3 * POLES[0])}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (2 * math.pi * 1e3 * POLES[1])}
e3 vout 0 d 0 1
* feedback divider into the break node
rf vout vg 1k
rg vg 0 1k
* injections at the break, as in the loop bench
vinj vg vn dc 0 ac 1
iinj 0 vg dc 0 ac 0
.control
{control}
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 10 100meg
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 10 100meg
let vx1 = ac1.v(vg)
let ix1 = ac1.i(vinj)
let vx2 = v(vg)
let ix2 = i(vinj)
let gain = loop_gain(vx1, ix1, vx2, ix2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain
.endc
.end
"""


def test_injection_gives_the_loop_gain(tmp_path):
    print("running ngspice on a two-pole loop with a known gain")
    control = (ROOT / "bench" / "loop_gain.ctl").read_text()
    points = run_loop_deck(tmp_path, deck(control))

    # compare with the exact loop gain, sign included
    for frequency, gain in points:
        assert gain == pytest.approx(exact(frequency), rel=1e-3, abs=1e-6)

    # and the figures that the loop bench reports from it
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    post = subprocess.run([sys.executable, "bench/post_loop.py", "loop.dat"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    assert float(figures["loop_gain_db"]) == pytest.approx(20 * math.log10(A0 * BETA), abs=0.01)
    unity = float(figures["gbw_mhz"]) * 1e6
    assert abs(exact(unity)) == pytest.approx(1, rel=1e-2)
    assert float(figures["phase_margin_deg"]) == pytest.approx(180 + math.degrees(cmath.phase(exact(unity))),
                                                              abs=0.2)
