# SHIM bias loop tests

import cmath
import math

import pytest
from post_helpers import ROOT, assert_failed, figures_of, run_loop_deck, run_post, write_wrdata

# two-node loop: transconductances each way, each node a conductance and a capacitor
GM = (2e-3, 0.5e-3)
CONDUCTANCE = (1e-4, 1e-5)
POLES = (1e3, 1e6)
DC_GAIN = GM[0] * GM[1] / (CONDUCTANCE[0] * CONDUCTANCE[1])


def exact(frequency):
    gain = DC_GAIN
    for pole in POLES:
        gain /= 1 + 1j * frequency / pole
    return gain


def deck(control):
    capacitors = [g / (2 * math.pi * pole) for g, pole in zip(CONDUCTANCE, POLES)]
    return f"""two-node return ratio test
.subckt loop
* forward into b, back out of a
g1 0 b a 0 {GM[0]}
g2 a 0 b 0 {GM[1]}
ra a 0 {1 / CONDUCTANCE[0]}
ca a 0 {capacitors[0]}
rb b 0 {1 / CONDUCTANCE[1]}
cb b 0 {capacitors[1]}
.ends
x1 loop
ia 0 x1.a dc 0 ac 0
ib 0 x1.b dc 0 ac 0
.control
{control}
alter ia ac = 1
ac dec 20 10 100meg
set first = $curplot
alter ia ac = 0
alter ib ac = 1
ac dec 20 10 100meg
let gain = return_ratio({{$first}}.v(x1.a), v(x1.a), {{$first}}.v(x1.b), v(x1.b))
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain
.endc
.end
"""


def write_loop(path, frequencies, gains):
    return write_wrdata(path, ["frequency", "gain", "gain"],
                        [frequencies, [gain.real for gain in gains], [gain.imag for gain in gains]])


def decades(low, high, per_decade=40):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def run(folder, *loops):
    return run_post("post_bias_loops.py", folder, *loops)


# ngspice and the return ratio
def test_return_ratio_gives_the_loop_gain(tmp_path):
    print("running ngspice on a two-node loop with a known gain, injected by flattened node names")
    control = (ROOT / "bench" / "return_ratio.ctl").read_text()
    points = run_loop_deck(tmp_path, deck(control))

    # compare with the exact loop gain, sign included
    for frequency, gain in points:
        assert gain == pytest.approx(exact(frequency), rel=1e-3, abs=1e-6)

    # and the figures from it
    figures = figures_of(run(tmp_path, "probe=loop.dat"))
    assert figures["probe_loop_gain_db"] == pytest.approx(20 * math.log10(DC_GAIN), abs=0.01)
    unity = figures["probe_unity_mhz"] * 1e6
    assert abs(exact(unity)) == pytest.approx(1, rel=1e-2)
    assert figures["probe_phase_margin_deg"] == pytest.approx(180 + math.degrees(cmath.phase(exact(unity))), abs=0.2)


# figures
def test_known_margin_and_idle_loop(tmp_path):
    frequencies = decades(1e2, 1e9)
    write_loop(tmp_path / "active.dat", frequencies, [exact(f) for f in frequencies])
    write_loop(tmp_path / "idle.dat", frequencies, [0.02 * exact(f) / DC_GAIN for f in frequencies])
    result = run(tmp_path, "active=active.dat", "idle=idle.dat")
    figures = figures_of(result)

    # two poles at 1 kHz and 1 MHz with 60 dB: unity at 0.786 MHz, margin 51.9 deg
    assert figures["active_unity_mhz"] == pytest.approx(0.786, abs=0.01)
    assert figures["active_phase_margin_deg"] == pytest.approx(51.9, abs=0.3)
    assert figures["active_loop_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["idle_peak_gain"] == pytest.approx(0.02, rel=1e-2)
    assert "idle_phase_margin_deg" not in figures
    assert "idle: idle" in result.stderr


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_of_two_crossings(tmp_path, worse_first):
    # magnitude falls through 1 at 1 MHz and again at 10 MHz, with a bump between
    frequencies = decades(1e3, 1e9)
    margins = (30.0, 70.0) if worse_first else (70.0, 30.0)

    def gain(frequency):
        if frequency < 1e6:
            magnitude, margin = 1e6 / frequency, margins[0]
        elif frequency < 3e6:
            magnitude, margin = 0.5, margins[0]
        elif frequency < 1e7:
            magnitude, margin = 2.0, margins[1]
        else:
            magnitude, margin = 1e7 / frequency / 2, margins[1]
        return cmath.rect(magnitude, math.radians(margin - 180 if frequency > 3e5 else -5))

    write_loop(tmp_path / "bumpy.dat", frequencies, [gain(f) for f in frequencies])
    figures = figures_of(run(tmp_path, "bumpy=bumpy.dat"))
    assert figures["bumpy_phase_margin_deg"] == pytest.approx(30.0, abs=0.5)
    assert figures["bumpy_unity_mhz"] == pytest.approx(1.0 if worse_first else 10.0, rel=0.1)


# inputs that must fail
def test_inverted_loop_fails(tmp_path):
    frequencies = decades(1e2, 1e9)
    write_loop(tmp_path / "inverted.dat", frequencies, [-exact(f) for f in frequencies])
    assert_failed(run(tmp_path, "reference=inverted.dat"))


def test_missing_file_fails(tmp_path):
    assert_failed(run(tmp_path, "reference=absent.dat"))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.dat").write_text("frequency gain gain\n1e3 4.1e2 -4.6e1\n1e4 nan 0\n")
    assert_failed(run(tmp_path, "reference=garbled.dat"))


def test_wrong_columns_fail(tmp_path):
    frequencies = decades(1e2, 1e9)
    write_wrdata(tmp_path / "short.dat", ["frequency", "gain"], [frequencies, [exact(f).real for f in frequencies]])
    assert_failed(run(tmp_path, "reference=short.dat"))


@pytest.mark.parametrize("argument", ["reference.dat", "=reference.dat", "reference="])
def test_bad_argument_fails(tmp_path, argument):
    frequencies = decades(1e2, 1e9)
    write_loop(tmp_path / "reference.dat", frequencies, [exact(f) for f in frequencies])
    assert_failed(run(tmp_path, argument))


def test_loop_named_twice_fails(tmp_path):
    frequencies = decades(1e2, 1e9)
    write_loop(tmp_path / "reference.dat", frequencies, [exact(f) for f in frequencies])
    assert_failed(run(tmp_path, "reference=reference.dat", "reference=reference.dat"))
