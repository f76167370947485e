# SHIM INL under a threshold gradient, from the model

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from model_measure import placement_map, read_sequence_output, select_cells  # noqa: E402
from shim_measure import MeasureError, linearity  # noqa: E402

SIZE = 16
GRADIENTS = {"x": (1.0, 0.0), "y": (0.0, 1.0), "diagonal": (1.0, 1.0)}
ROW_ORDER = [f"c{k}" for k in range(1, 16)] + ["cb3"] * 8 + ["cb2"] * 4 + ["cb1"] * 2 + ["cb0", "spare"]


def row_by_row_map():
    """The same cells placed in raster order: each unary cell fills one row, the binary cells the last."""
    units = [cell for cell in ROW_ORDER for _ in range(16 if cell.startswith("c") and cell[1:].isdigit() else 1)]
    if len(units) != SIZE * SIZE:
        raise MeasureError(f"the row-by-row map holds {len(units)} units")
    return "row column cell\n" + "".join(f"{k // SIZE} {k % SIZE} {cell}\n" for k, cell in enumerate(units))


def model_inl(program, parameters, placement, gradient, folder):
    """End-point INL magnitude (LSB) of the model over every code under one gradient."""
    codes = folder / "codes.txt"
    out = folder / "out.txt"
    codes.write_text("".join(f"{code}\n" for code in range(256)))
    result = subprocess.run(["vvp", "-n", str(program), f"+shim_params={parameters}", f"+codes={codes}",
                             f"+out={out}", f"+shim_placement={placement}", f"+gradient_x_mv={gradient[0]}",
                             f"+gradient_y_mv={gradient[1]}"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model run failed: {(result.stdout + result.stderr).strip()}")
    found, volts = read_sequence_output(out)
    return linearity(found, volts)["inl_abs"]


def main():
    parser = argparse.ArgumentParser(description="INL of the model under a 1 mV threshold gradient, drawn and row-by-row placements")
    parser.add_argument("parameters", help="the model's parameter file from a model bench run")
    parser.add_argument("--placement", default="build/layout/placement.txt", help="drawn placement map from make layout")
    args = parser.parse_args()

    switches = select_cells((ROOT / "cells/shim_core.spice").read_text(), (ROOT / "cells/shim_steer.spice").read_text())
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)

        # map each unit to the select that drives it
        maps = {}
        for label, text in (("drawn", Path(args.placement).read_text()), ("row by row", row_by_row_map())):
            path = folder / f"{label.replace(' ', '_')}.txt"
            path.write_text("".join(f"{r} {c} {s}\n" for r, c, s in placement_map(text, switches)))
            maps[label] = path

        program = folder / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/shim_dac_model.sv"),
                        str(ROOT / "bench/model_tb.sv")], check=True)

        print(f"INL (LSB, end-point) under a threshold gradient, model with {args.parameters}")
        print("| Gradient | " + " | ".join(maps) + " |")
        print("|---|" + "---|" * len(maps))
        for label, gradient in GRADIENTS.items():
            values = [model_inl(program, args.parameters, path, gradient, folder) for path in maps.values()]
            print(f"| {label} | " + " | ".join(f"{value:.4f}" for value in values) + " |")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"gradient_inl.py: {error}", file=sys.stderr)
        sys.exit(1)
