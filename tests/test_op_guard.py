# SHIM operating-point guard of the linearity deck

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GUARD = "optran 1 1 1 0 0 0"


def run_deck(folder, optran):
    """A diode deck whose operating point only ngspice's transient fallback can find here."""
    text = f"""operating point guard test
v1 a 0 5
r1 a b 1k
d1 b 0 dmod
.model dmod d is=1e-14
.control
{optran}
op
print v(b)
.endc
.end
"""
    (folder / "guard.sp").write_text(text)
    print(f"running ngspice with {optran}")
    result = subprocess.run(["ngspice", "-b", "guard.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder)})
    return result.stdout + result.stderr


def test_fallback_alone_passes_silently(tmp_path):
    log = run_deck(tmp_path, "optran 0 0 0 100n 10u 0")
    assert "Transient op finished successfully" in log
    assert not re.search(r"^Error", log, re.M)
    assert re.search(r"v\(b\) = 6\.\d+e-01", log)


def test_deselected_fallback_is_an_error(tmp_path):
    log = run_deck(tmp_path, "optran 0 0 0 0 0 0")
    assert "Transient op" not in log
    assert re.search(r"^Error: The operating point could not be simulated", log, re.M)


def test_linearity_deck_guards_every_operating_point():
    control = (ROOT / "bench" / "linearity.sp").read_text().split(".control", 1)[1]
    lines = [line.strip() for line in control.splitlines() if line.strip() and not line.startswith("*")]
    analyses = [index for index, line in enumerate(lines) if line.split()[0] in ("op", "tran", "dc", "ac")]
    print(f"analyses at control lines {analyses}")
    assert GUARD in lines
    assert analyses and lines.index(GUARD) < analyses[0]
    assert not any(line.startswith("optran") for line in lines if line != GUARD)
