# SHIM test helpers for the post scripts

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, names, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def run_post(script, folder, *args, signoff_dir=True):
    """Run a post script from the project root on files in folder."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        env["SIGNOFF_DIR"] = str(folder)
    print(f"running {script} {' '.join(args)}")
    return subprocess.run([sys.executable, str(ROOT / "bench" / script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def clock(phase, vdd=1.2):
    """Clock of a 100 ns period at a phase in ns, rising through mid-rail at 51.5 ns."""
    if 50 <= phase <= 53:
        return vdd * (phase - 50) / 3
    if 53 < phase < 80:
        return vdd
    if 80 <= phase <= 83:
        return vdd * (83 - phase) / 3
    return 0.0


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def run_loop_deck(folder, text):
    """Run a small ngspice deck that writes loop.dat, and return its rows as complex points."""
    (folder / "loop.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder)})
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in (folder / "loop.dat").read_text().splitlines()[1:]]
    assert len(rows) > 100
    return [(float(a), complex(float(b), float(c))) for a, b, c in rows]
