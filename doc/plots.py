# SHIM datasheet plots from the last sign-off run

import csv
import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
from shim_measure import decode_updates, read_wrdata, unwrapped_phase  # noqa: E402

RUN = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/shim/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
ALL_CORNERS = ["tt", "ss_cold", "ss_cold_low_res", "ff_hot", "ff_hot_low_supply_high_res"]


def curves(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 256:
        sys.exit(f"plots: {path} holds {len(rows)} codes, expected 256")
    return [float(row["dnl_lsb"]) for row in rows], [float(row["inl_lsb"]) for row in rows]


def need(path):
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing; run signoff run signoff/shim.toml first")
    return path


# DNL and INL of the Monte Carlo samples at ss_cold
samples = sorted(glob.glob(f"{RUN}/linearity/ss_cold_sample_*/linearity_dnl_inl.csv"))
if not samples:
    sys.exit(f"plots: no Monte Carlo samples under {RUN}/linearity")
figure, (upper, lower) = plot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
for path in samples:
    dnl, inl = curves(path)
    upper.plot(range(256), dnl, color="tab:blue", linewidth=0.4, alpha=0.4)
    lower.plot(range(256), inl, color="tab:blue", linewidth=0.4, alpha=0.4)
upper.axhline(-0.9, color="tab:red", linewidth=0.8)
upper.set_ylabel("DNL (LSB)")
lower.set_ylabel("INL (LSB)")
lower.set_xlabel("code")
upper.set_title(f"{len(samples)} Monte Carlo samples at ss_cold, array extracted")
figure.tight_layout()
figure.savefig("doc/linearity_monte_carlo.png", dpi=80)
print(f"plots: doc/linearity_monte_carlo.png from {len(samples)} samples")

# the 127 to 128 update at each corner
figure, axes = plot.subplots(figsize=(6.4, 3.6))
for corner in CORNERS:
    table = read_wrdata(need(f"{RUN}/settling/{corner}/settling.dat"))
    time, vout = table["time"], table["v(vout)"]
    bits = [table[f"v(code{bit})"] for bit in range(7, -1, -1)]
    updates = decode_updates(time, vout, table["v(clk)"], bits)
    levels = {update.code: update.settled for update in updates}
    lsb = (levels[255] - levels[0]) / 255
    edge = [update for update in updates if update.code == 128][0]
    shown = [k for k in range(len(time)) if edge.time - 50e-9 <= time[k] <= edge.time + 300e-9]
    axes.plot([(time[k] - edge.time) * 1e9 for k in shown],
              [(vout[k] - edge.settled) / lsb for k in shown], label=corner)
axes.axhspan(-0.5, 0.5, color="0.9")
axes.set_xlabel("time from the clock edge (ns)")
axes.set_ylabel("vout from its settled value (LSB)")
axes.set_title("127 to 128 through the logic, array extracted")
axes.legend()
figure.tight_layout()
figure.savefig("doc/settling.png", dpi=100)
print("plots: doc/settling.png")

# transfer curve and nominal DNL and INL at every corner
figure, axes = plot.subplots(figsize=(6.4, 3.6))
for corner in ALL_CORNERS:
    table = read_wrdata(need(f"{RUN}/linearity/{corner}/linearity.dat"))
    axes.plot(table.columns[0], [1e3 * v for v in table["vout"]], label=corner, linewidth=1)
axes.set_xlabel("code")
axes.set_ylabel("vout (mV)")
axes.set_title("Transfer curve, nominal devices, array extracted")
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig("doc/transfer.png", dpi=80)
print("plots: doc/transfer.png")

figure, (upper, lower) = plot.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
for corner in ALL_CORNERS:
    dnl, inl = curves(need(f"{RUN}/linearity/{corner}/linearity_dnl_inl.csv"))
    upper.plot(range(256), dnl, label=corner, linewidth=0.8)
    lower.plot(range(256), inl, label=corner, linewidth=0.8)
upper.set_ylabel("DNL (LSB)")
lower.set_ylabel("INL (LSB)")
lower.set_xlabel("code")
upper.set_title("DNL and INL, nominal devices, array extracted")
upper.legend(fontsize=6, ncol=3)
figure.tight_layout()
figure.savefig("doc/dnl_inl.png", dpi=80)
print("plots: doc/dnl_inl.png")

# loop gain at code 128
figure, (upper, lower) = plot.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
for corner in ALL_CORNERS:
    table = read_wrdata(need(f"{RUN}/loop/{corner}/loop_128.dat"))
    freq, real, imag = table.columns
    gain = [20 * math.log10(math.hypot(x, y)) for x, y in zip(real, imag)]
    phase = unwrapped_phase(real, imag)
    upper.semilogx(freq, gain, label=corner, linewidth=0.8)
    lower.semilogx(freq, phase, label=corner, linewidth=0.8)
upper.axhline(0, color="0.5", linewidth=0.5)
lower.axhline(-180, color="0.5", linewidth=0.5)
upper.set_ylabel("loop gain (dB)")
lower.set_ylabel("phase (deg)")
lower.set_xlabel("frequency (Hz)")
upper.set_title("Amplifier loop gain at code 128 into 10 pF")
upper.legend(fontsize=6, ncol=3)
figure.tight_layout()
figure.savefig("doc/loop.png", dpi=80)
print("plots: doc/loop.png")

# power-up from a dead supply at code 170
figure, axes = plot.subplots(figsize=(6.4, 3.2))
for corner in ALL_CORNERS:
    table = read_wrdata(need(f"{RUN}/startup/{corner}/startup_170.dat"))
    axes.plot([1e6 * t for t in table["time"]], [1e3 * v for v in table["v(vout)"]], label=corner, linewidth=0.8)
axes.set_xlabel("time from the supply ramp (us)")
axes.set_ylabel("vout (mV)")
axes.set_title("Power-up at code 170")
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig("doc/startup.png", dpi=80)
print("plots: doc/startup.png")

# model against transistors on the ramp
figure, axes = plot.subplots(figsize=(6.4, 3.2))
for corner in ALL_CORNERS:
    with open(need(f"{RUN}/model/{corner}/model_ramp.csv")) as handle:
        rows = list(csv.DictReader(handle))
    first, last = rows[0], rows[-1]
    lsb = (float(last["transistors_v"]) - float(first["transistors_v"])) / (int(last["code"]) - int(first["code"]))
    axes.plot([int(row["code"]) for row in rows],
              [(float(row["model_v"]) - float(row["transistors_v"])) / lsb for row in rows], marker=".", label=corner, linewidth=0.8)
axes.set_xlabel("code")
axes.set_ylabel("model - transistors (LSB)")
axes.set_title("Model against transistors, ramp 112 to 143")
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig("doc/model_ramp.png", dpi=80)
print("plots: doc/model_ramp.png")
