# SHIM model against transistors

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from make_codes import SEQUENCES
from model_measure import (SELECTS, amplifier_parameters, gm_over_id, ramp_error_lsb, read_sequence_output,
                           sequence_wrong_steps, steer_wiring, write_parameters)
from shim_measure import MeasureError, loop_figures, read_wrdata, report

RAMP = list(range(112, 144))
CELLS = [f"c{k}" for k in range(1, 16)] + [f"cb{k}" for k in range(4)]
AMPLIFIER_POINTS = 64

# lines of an ngspice log that void its results
SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                         r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                         re.I | re.M)

SOURCE = """\
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iiref bench iref 10u
rsrc iref 0 10meg
csrc iref 0 1p
"""


class Run:
    """One corner's folder, netlist and tools."""

    def __init__(self, folder):
        self.root = Path.cwd()
        self.folder = Path(folder)
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        for name, value in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if not value or not Path(value).is_file():
                raise MeasureError(f"{name} does not name a file")
        self.folder.mkdir(parents=True, exist_ok=True)

        # start ngspice with the kit's device models on one thread
        osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise MeasureError("no OSDI device models under $PDK_ROOT/ihp-sg13g2")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *[f"osdi {path}" for path in osdi]]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def spice(self, name, title, body):
        """Run one deck and return its log; any error voids it."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        print(f"model bench: ngspice {deck.name}", file=sys.stderr)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"ngspice {deck.name} exited with {result.returncode}; see {name}.log")
        error = SPICE_ERROR.search(log)
        if error:
            raise MeasureError(f"ngspice {deck.name}: {error.group(0).strip()}; see {name}.log")
        return log

    def table(self, name):
        return read_wrdata(self.folder / name)

    def include(self, path):
        return f".include {self.root / path}"

    def project_deck(self, path):
        """The body of one of the project's decks, its includes made absolute, for spice()."""
        lines = (self.root / path).read_text().splitlines()[1:]
        if not lines or lines[-1].strip().lower() != ".end":
            raise MeasureError(f"{path} does not end with .end")
        body = []
        for line in lines[:-1]:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include" and (self.root / fields[1]).is_file():
                line = self.include(fields[1])
            body.append(line)
        return "\n".join(body)


def cell_currents(run, wiring):
    """Each select's cell current through its on switch into vg held at vref, and the units' gm/Id.

    The steering row is wired to the array as in the core, with every select on and vg and vout
    both held at vref, so each cell line carries its on switch's current (and the off switch's
    leakage, fA at a gate 0.4 V below its source), which an ammeter in the line reads. A 1 mV step of the array's gate against the bias gives gm/Id,
    because a gate step is a threshold step of the other sign.
    """
    nets, pairs = wiring
    ports = list(nets)
    ammeters = "\n".join(f"vline_{port} line_{port} array_{nets[port]} 0" for port in ports if port in CELLS)
    supplies = {"vg": "vrefcopy", "vout": "vrefcopy", "vdrv": "vdrv", "vdd": "vdd", "vss": "0"}
    unknown = [port for port in ports if port not in CELLS and port not in SELECTS and port not in supplies]
    if unknown:
        raise MeasureError(f"the steering row has ports the bench cannot drive: {' '.join(unknown)}")
    row_nodes = [f"line_{port}" if port in CELLS else "vdd" if port in SELECTS else supplies[port] for port in ports]
    run.spice("model_cells", "SHIM model parameters, cell currents", f"""\
{SOURCE}
xbias vdd 0 iref vbn vbc vbamp vref vdrv shim_bias
vstep vbn_array vbn 0
xarray 0 vbn_array vbc {" ".join(f"array_{cell}" for cell in CELLS)} shim_array
* every select on, vg and vout at vref, each cell line through its own ammeter
evref vrefcopy 0 vref 0 1
xsteer {" ".join(row_nodes)} shim_steer
{ammeters}
.control
dc vstep 0 1m 1m
set wr_singlescale
set wr_vecnames
wrdata model_cells.dat {" ".join(f"i(vline_{pairs[select][0]})" for select in SELECTS)}
.endc""")
    table = run.table("model_cells.dat")
    currents = {}
    for select in SELECTS:
        column = table[f"i(vline_{pairs[select][0]})"]
        if len(column) != 2:
            raise MeasureError(f"model_cells.dat holds {len(column)} points, expected 2")
        currents[select] = column
    gm_id = gm_over_id(table.columns[0], [sum(column[k] for column in currents.values()) for k in range(2)])
    return {select: column[0] for select, column in currents.items()}, gm_id


def amplifier(run, full_scale):
    """vref, vos and Rf from the bias and amplifier with the cell currents drawn from vg and vout."""
    run.spice("model_amplifier", "SHIM model parameters, amplifier and Rf", f"""\
{SOURCE}
xbias vdd 0 iref vbn vbc vbamp vref vdrv shim_bias
xamp vdd 0 vref vg vg vout vbamp shim_amp
cload vout 0 10p
* share x of the full-scale current leaves vg, the rest is dumped into vout
vshare share 0 0
bon vg 0 i = v(share)*{full_scale:.9e}
boff vout 0 i = (1 - v(share))*{full_scale:.9e}
.control
dc vshare 0 1 {1 / AMPLIFIER_POINTS:.9g}
let current = v(share)*{full_scale:.9e}
set wr_singlescale
set wr_vecnames
wrdata model_amplifier.dat current v(vref) v(vg) v(vout)
.endc""")
    table = run.table("model_amplifier.dat")
    current, vref, vg, vout = table["current"], table["v(vref)"], table["v(vg)"], table["v(vout)"]
    return amplifier_parameters(current, vref, vout)


def loop(run):
    """Unity-gain frequency and phase margin at code 128, from a run of the loop bench's own deck."""
    run.spice("model_loop", "SHIM model parameters, loop gain", run.project_deck("bench/loop.sp"))
    figures = loop_figures(*run.table("loop_128.dat").columns)
    return {"unity_hz": figures["unity_hz"], "phase_margin_deg": figures["phase_margin"]}


def transistor_ramp(run):
    """Settled output of the whole DAC on transistors at each ramp code, held 1 us each."""
    points = [f"0 {RAMP[0]}"]
    for k, code in enumerate(RAMP[1:], start=1):
        points.append(f"{k * 1e-6:.9e} {RAMP[k - 1]}")
        points.append(f"{k * 1e-6 + 1e-9:.9e} {code}")
    pwl = "\n".join("+ " + point for point in points)
    run.spice("model_ramp", "SHIM model agreement, transistor ramp", f"""\
{run.include("cells/shim_core.spice")}
{run.include("cells/shim_dac.spice")}
{SOURCE}
vcode code 0 pwl(
{pwl})
vrail select_rail 0 {{vdd}}
{run.include("bench/code_selects.inc")}
xdut vdd 0 iref {" ".join(SELECTS)} vout shim_dac
cload vout 0 10p
* looser time-step control, as in the linearity bench, since only settled levels are used
.option trtol=20 chgtol=1e-13
.control
save v(vout)
tran 1u {len(RAMP)}u 0 50n
linearize v(vout)
let settled = vector({len(RAMP)})
let k = 0
while k < {len(RAMP)}
  let settled[k] = v(vout)[k + 1]
  let k = k + 1
end
set ramp_plot = $curplot
setplot new
let vout = {{$ramp_plot}}.settled
set wr_singlescale
set wr_vecnames
wrdata model_ramp.dat vout
.endc""")
    volts = run.table("model_ramp.dat")["vout"]
    if len(volts) != len(RAMP):
        raise MeasureError(f"model_ramp.dat holds {len(volts)} levels, expected {len(RAMP)}")
    return volts


def block_parameters(run):
    """Write the model's parameter file from the block runs and return its path."""
    wiring = steer_wiring((run.root / "cells/shim_core.spice").read_text(), (run.root / "cells/shim_steer.spice").read_text())
    currents, gm_id = cell_currents(run, wiring)
    values = {f"i_{select}": current for select, current in currents.items()}
    values["gm_id"] = gm_id
    values.update(amplifier(run, sum(currents.values())))
    values.update(loop(run))
    path = run.folder / "shim_model_params.txt"
    write_parameters(path, values)
    print(f"model bench: parameters in {path.name}", file=sys.stderr)
    return path


def compile_model(run, *sources):
    """Compile the model and a testbench with Icarus."""
    program = run.folder / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program), str(run.root / "model/shim_dac_model.sv"),
               *[str(run.root / source) for source in sources]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    return program


def model_sequence(run, program, parameters, name, codes):
    """Settled model output at each code of a sequence."""
    codes_path = run.folder / f"{name}_codes.txt"
    out_path = run.folder / f"{name}_model.txt"
    codes_path.write_text("".join(f"{code}\n" for code in codes))
    result = subprocess.run(["vvp", "-n", str(program), f"+shim_params={parameters}", f"+codes={codes_path}",
                             f"+out={out_path}"], capture_output=True, text=True)
    (run.folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"error|fatal", result.stdout + result.stderr, re.I):
        raise MeasureError(f"the model run on {name} failed; see {name}_model.log")
    model_codes, volts = read_sequence_output(out_path)
    if model_codes != list(codes):
        raise MeasureError(f"{out_path.name} does not hold the codes that were applied")
    return volts


def run_from_arguments(description):
    """The run folder named on the command line, or $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.folder:
        raise MeasureError("give a run folder or set SIGNOFF_DIR")
    return Run(args.folder)


def compute():
    run = run_from_arguments("Model against transistors on the 112..143 ramp, and the model's search steps")

    parameters = block_parameters(run)
    program = compile_model(run, "bench/model_tb.sv")

    # ramp across the mid-scale carry
    transistors = transistor_ramp(run)
    model = model_sequence(run, program, parameters, "ramp", RAMP)
    error, worst_code, lsb = ramp_error_lsb(RAMP, model, transistors)
    with open(run.folder / "model_ramp.csv", "w") as handle:
        handle.write("code,model_v,transistors_v\n")
        for code, m, t in zip(RAMP, model, transistors):
            handle.write(f"{code},{m:.9e},{t:.9e}\n")
    print(f"model bench: largest error at code {worst_code}", file=sys.stderr)

    # search-shaped sequence of the function bench
    search = SEQUENCES["function"]
    wrong, details, search_lsb = sequence_wrong_steps(search, model_sequence(run, program, parameters, "search", search))
    for before, after, move, right in details:
        if not right:
            print(f"model wrong step {before} -> {after}: moved {move:+.3f} LSB", file=sys.stderr)

    return {"error_lsb": error, "wrong_steps": wrong, "ramp_lsb_mv": lsb * 1e3, "search_lsb_mv": search_lsb * 1e3}


if __name__ == "__main__":
    report(compute)
