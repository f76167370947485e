# SHIM datasheet plots from the last sign-off run

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
from shim_measure import decode_updates, read_wrdata  # noqa: E402

RUN = "build/signoff/shim/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]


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
