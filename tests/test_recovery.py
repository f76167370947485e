# SHIM recovery tests

import pytest
from post_helpers import assert_failed, figures_of, run_post, write_wrdata

LSB = 1.1e-3
OFFSET = 0.6
EDGE = 0.15e-9
DECAY = 2e-6
STEPS = [(0, 1e-6), (254, 5e-6), (255, 3e-6), (1, 5e-6), (0, 1e-6)]


def record(kicks, steps=STEPS, lsb=LSB):
    """Code steps with 0.15 ns edges, and vout kicked by kicks[(before, after)] LSB at each update,
    falling in a straight line to nothing over 2 us. Samples every 10 ns, and at 0, 1/4, 1/2 and 1
    of every edge, so that one sample inside the 0 to 254 edge lies on code 127."""
    femto = 1e-15
    edge = round(EDGE / femto)

    # edge starts in femtoseconds
    edges, start = [], 0
    for (before, hold), (after, _) in zip(steps, steps[1:]):
        start += round(hold / femto)
        edges.append((start, before, after))
    stop = sum(round(hold / femto) for _, hold in steps)

    grid = set(range(0, stop + 1, round(10e-9 / femto)))
    for start, _, _ in edges:
        grid |= {start + edge * quarter // 4 for quarter in (0, 1, 2, 4)}

    time, code, vout = [], [], []
    for tick in sorted(grid):
        level, kick = steps[0][0], 0.0
        for start, before, after in edges:
            if tick >= start:
                level = before + min(1.0, (tick - start) / edge) * (after - before)
                since = (tick - start - edge / 2) * femto
                kick = kicks.get((before, after), 0.0) * max(0.0, 1 - since / DECAY) if since >= 0 else 0.0
        time.append(tick * femto)
        code.append(level)
        vout.append(OFFSET + lsb * round(level) + lsb * kick)
    return time, vout, code


def write_record(folder, kicks, name="recovery.dat", **options):
    time, vout, code = record(kicks, **options)
    return write_wrdata(folder / name, ["time", "v(vout)", "v(code)"], [time, vout, code])


def run(folder, *args, name="recovery.dat"):
    return run_post("post_recovery.py", folder, name, *args)


def test_steps_have_consistent_holds():
    time, _, code = record({})
    assert time[-1] == pytest.approx(15e-6)
    assert code[-1] == 0 and max(code) == 255


def test_known_answer(tmp_path):
    write_record(tmp_path, {(0, 254): 0.4, (255, 1): -0.6})
    figures = figures_of(run(tmp_path))
    assert figures["recovery_0_254_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert figures["recovery_255_1_lsb"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["recovery_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-4)


def test_worst_in_both_orders(tmp_path):
    write_record(tmp_path, {(0, 254): -0.6, (255, 1): 0.4})
    figures = figures_of(run(tmp_path))
    assert figures["recovery_0_254_lsb"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["recovery_lsb"] == pytest.approx(0.3, abs=1e-4)

    write_record(tmp_path, {(0, 254): 0.5, (255, 1): 0.1})
    assert figures_of(run(tmp_path))["recovery_lsb"] == pytest.approx(0.25, abs=1e-4)


def test_other_updates_are_not_judged(tmp_path):
    write_record(tmp_path, {(254, 255): 1.0, (1, 0): -1.0})
    assert figures_of(run(tmp_path))["recovery_lsb"] == pytest.approx(0.0, abs=1e-6)

    write_record(tmp_path, {(254, 255): 1.0})
    assert figures_of(run(tmp_path, "--update", "254:255", "--hold", "2e-6"))["recovery_lsb"] == \
        pytest.approx(0.5, abs=1e-4)


def test_lsb_comes_from_the_records_own_codes(tmp_path):
    write_record(tmp_path, {(0, 254): 0.4}, lsb=2 * LSB)
    figures = figures_of(run(tmp_path))
    assert figures["lsb_mv"] == pytest.approx(2 * LSB * 1e3, rel=1e-4)
    assert figures["recovery_0_254_lsb"] == pytest.approx(0.2, abs=1e-4)


def test_reading_time_follows_the_option(tmp_path):
    write_record(tmp_path, {(0, 254): 0.4})
    assert figures_of(run(tmp_path, "--after", "0.5e-6"))["recovery_0_254_lsb"] == pytest.approx(0.3, abs=1e-4)


def test_refuses_missing_and_garbled_records(tmp_path):
    assert_failed(run(tmp_path, name="none.dat"))

    time, vout, code = record({})
    write_wrdata(tmp_path / "no_code.dat", ["time", "v(vout)"], [time, vout])
    assert_failed(run(tmp_path, name="no_code.dat"))

    # no 255 for the LSB, and no 255 to 1 update
    write_record(tmp_path, {}, name="no_top.dat", steps=[(0, 1e-6), (254, 5e-6), (1, 5e-6)])
    assert_failed(run(tmp_path, name="no_top.dat"))

    # a hold too short to settle
    write_record(tmp_path, {}, name="short_hold.dat", steps=[(0, 1e-6), (254, 2e-6), (255, 3e-6), (1, 5e-6)])
    assert_failed(run(tmp_path, name="short_hold.dat"))

    # a record that starts inside an edge
    write_wrdata(tmp_path / "mid_edge.dat", ["time", "v(vout)", "v(code)"], [time[1:], vout[1:], [c + 0.4 for c in code[1:]]])
    assert_failed(run(tmp_path, name="mid_edge.dat"))

    # time that does not rise
    write_wrdata(tmp_path / "backwards.dat", ["time", "v(vout)", "v(code)"], [time[::-1], vout[::-1], code[::-1]])
    assert_failed(run(tmp_path, name="backwards.dat"))

    # a malformed update option
    write_record(tmp_path, {})
    assert_failed(run(tmp_path, "--update", "0-254"))
