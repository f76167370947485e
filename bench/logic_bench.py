# SHIM logic benches

import re
import subprocess
import sys

from model_bench import block_parameters, run_from_arguments
from shim_measure import MeasureError, report


def icarus(run, name, sources, parameters):
    """Compile and run one testbench with the model's parameters; return its output."""
    program = run.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(program), *[str(run.root / path) for path in sources]]
    print(f"logic bench: {' '.join(command[:-len(sources)])} ...", file=sys.stderr)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"iverilog {name} failed: {(result.stderr or result.stdout).strip()}")
    result = subprocess.run(["vvp", "-n", str(program), f"+shim_params={parameters}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run.folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL|VVP)", output, re.M):
        raise MeasureError(f"{name} failed to run; see {name}.log")
    return output


def search_failures(output):
    """Failed checks from the search testbench's summary line."""
    found = re.findall(r"^shim_logic_tb: (\d+) updates, (\d+) checks, (\d+) failures$", output, re.M)
    if len(found) != 1:
        raise MeasureError("the search testbench printed no single summary line")
    updates, checks, failures = map(int, found[0])
    listed = len(re.findall(r"^FAIL ", output, re.M))
    if updates == 0 or checks <= updates or listed != failures:
        raise MeasureError(f"the search testbench's summary does not add up ({updates} updates, {checks} checks, "
                           f"{failures} failures, {listed} listed)")
    return failures, checks


def unknown_outputs(output):
    """Unknown outputs from the reset testbench's summary line."""
    found = re.findall(r"^shim_reset_tb: unknown outputs (\d+) \(selects ([01]{19}), model output ([01])\)$", output, re.M)
    if len(found) != 1:
        raise MeasureError("the reset testbench printed no single summary line")
    count, bits, model = found[0]
    if int(count) != bits.count("1") + int(model):
        raise MeasureError("the reset testbench's count does not match its bits")
    return int(count)


def compute():
    run = run_from_arguments("Search testbench and reset test of the logic around the model")
    parameters = block_parameters(run)

    search = icarus(run, "shim_logic_tb", ["rtl/shim_logic.sv", "model/shim_dac_model.sv", "bench/shim_logic_tb.sv"], parameters)
    failures, checks = search_failures(search)
    for line in re.findall(r"^FAIL .*$", search, re.M):
        print(line, file=sys.stderr)

    reset = icarus(run, "shim_reset_tb", ["rtl/shim_logic.sv", "model/shim_dac_model.sv", "bench/shim_reset_tb.sv"], parameters)
    return {"failures": failures, "checks": checks, "unknown_outputs": unknown_outputs(reset)}


if __name__ == "__main__":
    report(compute)
