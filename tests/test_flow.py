# SHIM flow figure tests

import json
import shutil
from pathlib import Path

import pytest
from post_helpers import assert_failed, figures_of, run_post

CASES = Path(__file__).resolve().parent / "cases" / "flow"
PLACE = Path("ihp-sg13g2", "shim_logic", "base")
FINISH = Path("logs") / PLACE / "6_report.json"
ROUTE = Path("logs") / PLACE / "5_2_route.json"
CORNER_SLACK = Path("reports") / PLACE / "6_corner_slack.rpt"
ROUTE_DRC = Path("reports") / PLACE / "5_route_drc.rpt"
FINAL_SDC = Path("results") / PLACE / "6_final.sdc"


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASES / "good", folder)
    return folder


def run(folder):
    return run_post("post_flow.py", folder, str(folder), signoff_dir=False)


def edit_metrics(path, **changes):
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


def write_corners(folder, slow_max, slow_min, fast_max, fast_min):
    (folder / CORNER_SLACK).write_text(
        f"slow max {slow_max}\nslow min {slow_min}\nfast max {fast_max}\nfast min {fast_min}\n")


# known answer
def test_known_run(run_folder):
    result = run(run_folder)
    assert result.stdout.splitlines() == ["setup_slack_ns = 797.8046", "hold_slack_ns = 0.1516", "violations = 18"]
    figures = figures_of(result)
    assert figures["setup_slack_ns"] == pytest.approx(797.8046, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1516, abs=1e-4)
    assert figures["violations"] == 18


def test_clean_run_counts_nothing(run_folder):
    (run_folder / ROUTE_DRC).write_text("")
    edit_metrics(run_folder / ROUTE, **{"detailedroute__route__drc_errors": 0,
                                        "detailedroute__antenna__violating__nets": 0})
    edit_metrics(run_folder / FINISH, **{"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
                                         "finish__timing__drv__max_fanout": 0})
    assert figures_of(run(run_folder))["violations"] == 0


def test_negative_slack_keeps_its_sign(run_folder):
    write_corners(run_folder, -1.25, 0.40, 3.5, -0.0625)
    edit_metrics(run_folder / FINISH, **{"finish__timing__setup__ws": -1.25, "finish__timing__hold__ws": -0.0625})
    figures = figures_of(run(run_folder))
    assert figures["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0625, abs=1e-4)


# worst of the corners, in both orders
@pytest.mark.parametrize("slow, fast", [((5.0, 0.9), (2.0, 0.3)), ((2.0, 0.3), (5.0, 0.9))])
def test_worst_corner_for_setup_and_hold_together(run_folder, slow, fast):
    write_corners(run_folder, slow[0], slow[1], fast[0], fast[1])
    edit_metrics(run_folder / FINISH, **{"finish__timing__setup__ws": 2.0, "finish__timing__hold__ws": 0.3})
    figures = figures_of(run(run_folder))
    assert figures["setup_slack_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("slow, fast", [((2.0, 0.9), (5.0, 0.3)), ((5.0, 0.3), (2.0, 0.9))])
def test_worst_corner_for_setup_and_hold_apart(run_folder, slow, fast):
    write_corners(run_folder, slow[0], slow[1], fast[0], fast[1])
    edit_metrics(run_folder / FINISH, **{"finish__timing__setup__ws": 2.0, "finish__timing__hold__ws": 0.3})
    figures = figures_of(run(run_folder))
    assert figures["setup_slack_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("metric, report", [(3, 5), (5, 3)])
def test_route_drc_takes_the_larger_count(run_folder, metric, report):
    entry = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.0, 1.0 ) - ( 1.2, 1.2 ) on Layer Metal2\n"
    (run_folder / ROUTE_DRC).write_text(entry * report)
    edit_metrics(run_folder / ROUTE, **{"detailedroute__route__drc_errors": metric})
    assert figures_of(run(run_folder))["violations"] == 5 + 1 + 2 + 4 + 8


# inputs that must fail
def test_metric_that_disagrees_with_corners_fails(run_folder):
    edit_metrics(run_folder / FINISH, **{"finish__timing__hold__ws": 0.3597})
    result = run(run_folder)
    assert_failed(result)
    assert "finish__timing__hold__ws" in result.stderr


@pytest.mark.parametrize("missing", [FINISH, ROUTE, CORNER_SLACK, ROUTE_DRC, FINAL_SDC])
def test_missing_report_fails(run_folder, missing):
    (run_folder / missing).unlink()
    result = run(run_folder)
    assert_failed(result)
    assert missing.name in result.stderr


def test_missing_run_folder_fails(tmp_path):
    assert_failed(run(tmp_path / "absent"))


@pytest.mark.parametrize("path, key", [
    (FINISH, "finish__timing__setup__ws"),
    (FINISH, "finish__timing__hold__ws"),
    (FINISH, "finish__timing__drv__max_slew"),
    (FINISH, "finish__timing__drv__max_cap"),
    (FINISH, "finish__timing__drv__max_fanout"),
    (ROUTE, "detailedroute__route__drc_errors"),
    (ROUTE, "detailedroute__antenna__violating__nets"),
])
def test_missing_metric_fails(run_folder, path, key):
    edit_metrics(run_folder / path, **{key: None})
    result = run(run_folder)
    assert_failed(result)
    assert key in result.stderr


@pytest.mark.parametrize("value", ["Infinity", "NaN", "n/a", 1e30, -2, 1.5])
def test_bad_count_fails(run_folder, value):
    (run_folder / ROUTE).write_text(
        json.dumps({"detailedroute__route__drc_errors": value, "detailedroute__antenna__violating__nets": 0})
        .replace('"Infinity"', "Infinity").replace('"NaN"', "NaN"))
    assert_failed(run(run_folder))


def test_garbled_metrics_fail(run_folder):
    shutil.copy(CASES / "garbled_report.json", run_folder / FINISH)
    result = run(run_folder)
    assert_failed(result)
    assert "not JSON" in result.stderr


def test_garbled_corner_report_fails(run_folder):
    shutil.copy(CASES / "garbled_corner_slack.rpt", run_folder / CORNER_SLACK)
    result = run(run_folder)
    assert_failed(result)
    assert "slow min" in result.stderr


def test_corner_report_lacking_a_corner_fails(run_folder):
    (run_folder / CORNER_SLACK).write_text("slow max 797.8046\nslow min 0.3597\n")
    result = run(run_folder)
    assert_failed(result)
    assert "fast max" in result.stderr


def test_unconstrained_slack_fails(run_folder):
    write_corners(run_folder, "1e+30", 0.3597, "1e+30", 0.1516)
    edit_metrics(run_folder / FINISH, **{"finish__timing__setup__ws": 1e30})
    assert_failed(run(run_folder))


def test_drc_report_without_entries_fails(run_folder):
    (run_folder / ROUTE_DRC).write_text("something else entirely\n")
    assert_failed(run(run_folder))


@pytest.mark.parametrize("text", [
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n",
])
def test_missing_or_wrong_derate_fails(run_folder, text):
    (run_folder / FINAL_SDC).write_text("current_design shim_logic\n" + text)
    result = run(run_folder)
    assert_failed(result)
    assert "derate" in result.stderr
