# SHIM code stimulus tests

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from make_codes import PERIOD_US, SEQUENCES  # noqa: E402

SEARCH = SEQUENCES["function"]

# updates of the search before the jump-then-step patterns were added
EARLIER_SEARCH = [0, 255, 120, 124, 126, 127, 128, 129, 129, 130, 128, 127, 127, 126, 127, 128, 112, 111, 16, 15, 15]


def updates(codes):
    return [(before, after) for before, after in zip(codes, codes[1:])]


def test_jump_then_step_patterns():
    triples = list(zip(SEARCH, SEARCH[1:], SEARCH[2:]))
    for pattern in [(0, 254, 255), (255, 1, 0), (0, 127, 128)]:
        print(f"pattern {pattern}")
        assert pattern in triples


def test_search_keeps_every_earlier_update():
    remaining = updates(SEARCH)
    for update in updates(EARLIER_SEARCH):
        assert update in remaining, f"update {update} was dropped"
        remaining.remove(update)


def test_search_starts_at_zero_and_visits_full_scale():
    assert SEARCH[0] == 0
    assert 255 in SEARCH


def test_function_transient_covers_every_update():
    deck = (ROOT / "bench" / "function.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)u\b", deck, re.M)
    assert stop, "bench/function.sp has no tran line in microseconds"
    print(f"function transient {stop.group(1)} us for {len(SEARCH)} updates")
    assert float(stop.group(1)) == len(SEARCH) * PERIOD_US + PERIOD_US / 2


def test_generated_stimulus_is_current(tmp_path):
    (tmp_path / "bench").mkdir()
    subprocess.run([sys.executable, str(ROOT / "bench" / "make_codes.py")], cwd=tmp_path, check=True,
                   capture_output=True)
    for name in ["settling_codes.inc", "function_codes.inc", "linearity_staircase.inc"]:
        print(f"comparing bench/{name}")
        assert (tmp_path / "bench" / name).read_text() == (ROOT / "bench" / name).read_text()
