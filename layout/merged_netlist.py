# SHIM merged array netlist

import argparse
import re
import sys

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix and unit letters."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_device(line):
    """Name, nodes, model and parameters of an X line of a four-terminal MOS."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise NetlistError(f"not a four-terminal device line: {line}")
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return positional[0], positional[1:5], positional[5], parameters


def read_schematic(text):
    """Port order; for each drain port, the unit count of its cell and the names of its cascode and unit."""
    ports, devices = None, []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            devices.append(split_device(line))
    if not ports:
        raise NetlistError("the schematic has no .subckt line")

    counts, names = {}, {}
    for name, (drain, gate, source, bulk), model, parameters in devices:
        if drain in ports and drain not in ("vss", "vbn", "vbc"):
            counts[drain] = round(number(parameters.get("m", "1")))
            units = [other for other, nodes, _, _ in devices if nodes[0] == source]
            names[drain] = (name, units[0] if len(units) == 1 else None)
    if not counts:
        raise NetlistError("the schematic has no cell drains among its ports")
    return ports, counts, names


def check_cells(devices, counts, unit, cascode):
    """One unit line and one cascode line for every cell, each with M equal to its unit count.

    Returns the middle net of each cell. Every other device must be a dummy with
    every terminal on vss.
    """
    middles, used, cells = {}, set(), {}
    for drain, count in counts.items():
        found = [d for d in devices if d[1][0] == drain and d[3].get("w") == cascode[0] and d[3].get("l") == cascode[1]]
        if len(found) != 1:
            raise NetlistError(f"{drain}: {len(found)} cascode lines, expected 1")
        name, (_, gate, middle, bulk), _, parameters = found[0]
        multiplier = round(number(parameters.get("m", "1")))
        if (gate, bulk) != ("vbc", "vss") or multiplier != count:
            raise NetlistError(f"{drain}: cascode gate {gate}, bulk {bulk}, M={multiplier}; expected vbc, vss, M={count}")

        below = [d for d in devices if d[1][0] == middle]
        if len(below) != 1 or (below[0][3].get("w"), below[0][3].get("l")) != unit:
            raise NetlistError(f"{drain}: {len(below)} devices under the cascode, expected one unit line")
        unit_name, (_, unit_gate, unit_source, unit_bulk), _, unit_parameters = below[0]
        unit_multiplier = round(number(unit_parameters.get("m", "1")))
        if (unit_gate, unit_source, unit_bulk) != ("vbn", "vss", "vss") or unit_multiplier != count:
            raise NetlistError(f"{drain}: unit gate {unit_gate}, source {unit_source}, M={unit_multiplier}; "
                               f"expected vbn, vss, M={count}")
        middles[drain] = middle
        used.update({name, unit_name})
        cells[name], cells[unit_name] = drain, drain

    for name, nodes, _, _ in devices:
        if name not in used and set(nodes) != {"vss"}:
            raise NetlistError(f"{name} is neither a cell's unit or cascode nor a dummy on vss ({' '.join(nodes)})")
    return middles, cells


def merge(raw, schematic, unit=("4u", "2u"), cascode=("2u", "1u")):
    """The wrapped netlist text, the unit count found for each cell, and the total capacitance in F."""
    ports, counts, names = read_schematic(schematic)
    devices, capacitors = [], []
    for line in logical_lines(raw):
        if line[0] in "xX":
            devices.append(split_device(line))
        elif line[0] in "cC":
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"not a capacitor line: {line}")
            capacitors.append((words[0], words[1], words[2], number(words[3])))
        elif not line.startswith("."):
            raise NetlistError(f"unexpected line: {line}")
    if not devices:
        raise NetlistError("no devices in the extracted netlist")

    middles, cells = check_cells(devices, counts, unit, cascode)
    found = set(node for _, nodes, _, _ in devices for node in nodes) | set(n for c in capacitors for n in c[1:3])
    missing = [port for port in ports if port not in found]
    if missing:
        raise NetlistError(f"ports missing from the layout: {' '.join(missing)}")

    # name each middle net after its cell, as in the schematic (s1, sb3)
    rename = {middle: ("sb" + drain[2:] if drain.startswith("cb") else "s" + drain[1:]) for drain, middle in middles.items()}

    # give each line its schematic device's name, so that benches probe it as in the schematic
    titles, dummies = {}, 0
    for name, nodes, _, parameters in devices:
        if name in cells:
            cascode_name, unit_name = names[cells[name]]
            titles[name] = cascode_name if nodes[0] == cells[name] else unit_name or name
        else:
            dummies += 1
            titles[name] = f"xdummy{dummies}"

    lines = [f".subckt shim_array {' '.join(ports)}"]
    for name, nodes, model, parameters in devices:
        # Magic puts a net's whole diffusion on one of its devices, which M then multiplies.
        # The generator draws 0.34 um ends, the model's own z1, so the model's areas are the drawn ones.
        kept = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in JUNCTIONS)
        lines.append(f"{titles[name]} {' '.join(rename.get(node, node) for node in nodes)} {model} {kept}")
    for name, first, second, value in capacitors:
        lines.append(f"{name} {rename.get(first, first)} {rename.get(second, second)} {value:.6g}")
    lines.append(".ends shim_array")

    total = sum(value for *_, value in capacitors)
    return "\n".join(lines) + "\n", counts, total


def main():
    parser = argparse.ArgumentParser(description="Wrap Magic's merged extraction of shim_array and check its cells")
    parser.add_argument("raw", help="ext2spice output written with merge aggressive")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--schematic", default="cells/shim_array.spice")
    args = parser.parse_args()
    try:
        with open(args.raw) as handle:
            raw = handle.read()
        with open(args.schematic) as handle:
            schematic = handle.read()
        text, counts, total = merge(raw, schematic)
    except (OSError, NetlistError) as error:
        print(f"merged_netlist.py: {error}", file=sys.stderr)
        sys.exit(1)

    with open(args.output, "w") as handle:
        handle.write(text)
    for drain, count in counts.items():
        print(f"merged_netlist.py: {drain} has one unit line and one cascode line with M={count}")
    print(f"merged_netlist.py: {total * 1e15:.1f} fF of wiring in {args.output}")


if __name__ == "__main__":
    main()
