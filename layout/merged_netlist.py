# SHIM merged netlists of the drawn blocks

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


def read_extracted(raw):
    """Device lines and capacitors (name, node, node, farads) of an extracted netlist."""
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
    return devices, capacitors


def merge(raw, schematic, unit=("4u", "2u"), cascode=("2u", "1u")):
    """The wrapped netlist text, the unit count found for each cell, and the total capacitance in F."""
    ports, counts, names = read_schematic(schematic)
    devices, capacitors = read_extracted(raw)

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


def read_subcircuits(text):
    """Ports, parameter defaults and body lines of every .subckt in a schematic."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = cells[words[1]] = (ports, defaults, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return cells


def flatten(cells, top):
    """Every MOS under top as (path, nodes, model, w, l, m), paths and inner nets joined with dots.

    A path is the schematic's instance names from top down (xst1.xout), so that the extracted
    netlist can use the very names that benches probe in the schematic.
    """
    if top not in cells:
        raise NetlistError(f"the schematic has no .subckt {top}")
    devices = []

    def value(text, parameters):
        text = text.strip("{}' ").lower()
        return parameters.get(text, text)

    def expand(cell, prefix, nets, parameters):
        ports, _, body = cells[cell]
        for words in body:
            if not words[0].lower().startswith("x"):
                raise NetlistError(f"{cell}: {words[0]} is neither a subcircuit nor a MOS")
            positional = [word for word in words if "=" not in word]
            given = dict(word.lower().split("=", 1) for word in words if "=" in word)
            name, nodes, model = positional[0], positional[1:-1], positional[-1]
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in cells:
                inner_ports, defaults, _ = cells[model]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"{cell}: {name} has {len(nodes)} nodes, {model} has {len(inner_ports)} ports")
                inner = {key: value(text, parameters) for key, text in {**defaults, **given}.items()}
                expand(model, f"{prefix}{name}.", dict(zip(inner_ports, mapped)), inner)
            elif len(nodes) == 4:
                sizes = {key: number(value(given.get(key, "1"), parameters)) for key in ("w", "l", "m")}
                devices.append((prefix + name, mapped, model, sizes["w"], sizes["l"], round(sizes["m"])))
            else:
                raise NetlistError(f"{cell}: {name} is not a four-terminal device")

    expand(top, "", {port: port for port in cells[top][0]}, {})
    return cells[top][0], devices


def match_devices(extracted, schematic, known):
    """Pair every extracted line with one schematic device by model, size and wiring.

    known maps extracted net names to schematic ones (ports and labelled nets). A device is
    taken once exactly one schematic device fits it, and its nets then name more nets, until
    nothing is left or nothing more can be decided.
    """
    nets, images = dict(known), set(known.values())
    left = dict(enumerate(schematic))
    pairs = {}

    def fits(ours, theirs):
        binding = {}
        for mine, their in zip(ours, theirs):
            if mine in nets:
                if nets[mine] != their:
                    return None
            elif binding.get(mine, their) != their or (mine not in binding and their in images):
                return None
            else:
                binding[mine] = their
        return binding

    progress = True
    while progress and len(pairs) < len(extracted):
        progress = False
        for index, (name, (drain, gate, source, bulk), model, parameters) in enumerate(extracted):
            if index in pairs:
                continue
            width, length = number(parameters.get("w", "0")), number(parameters.get("l", "0"))
            count = round(number(parameters.get("m", "1")))
            found = []
            for key, (path, nodes, their_model, w, l, m) in left.items():
                if their_model != model or abs(w - width) > 1e-3 * w or abs(l - length) > 1e-3 * l:
                    continue
                for ours in ((drain, gate, source, bulk), (source, gate, drain, bulk)):
                    binding = fits(ours, nodes)
                    if binding is not None:
                        found.append((key, binding, m))
                        break
            if len(found) != 1:
                continue
            key, binding, multiplier = found[0]
            if multiplier != count:
                raise NetlistError(f"{left[key][0]}: M={count} in the layout, m={multiplier} in the schematic")
            nets.update(binding)
            images.update(binding.values())
            pairs[index] = left.pop(key)[0]
            progress = True

    if left:
        missing = " ".join(sorted(path for path, *_ in left.values())[:8])
        raise NetlistError(f"{len(left)} schematic devices found no single extracted line: {missing}")
    if len(pairs) < len(extracted):
        raise NetlistError(f"{len(extracted) - len(pairs)} extracted lines match no schematic device")
    return pairs, nets


def merge_block(raw, schematic, cell):
    """The wrapped netlist of a hierarchical block, each line named by its schematic path."""
    ports, devices = flatten(read_subcircuits(schematic), cell)
    extracted, capacitors = read_extracted(raw)
    found = set(node for _, nodes, _, _ in extracted for node in nodes) | set(n for c in capacitors for n in c[1:3])
    missing = [port for port in ports if port not in found]
    if missing:
        raise NetlistError(f"ports missing from the layout: {' '.join(missing)}")

    top_nets = set(ports) | {node for _, nodes, *_ in devices for node in nodes if "." not in node}
    pairs, nets = match_devices(extracted, devices, {node: node for node in found if node in top_nets})

    # nets that touch only capacitors keep Magic's name, made safe for SPICE
    def rename(node):
        return nets.get(node) or "n_" + re.sub(r"[^\w]", "_", node)

    lines = [f".subckt {cell} {' '.join(ports)}"]
    for index, (name, nodes, model, parameters) in enumerate(extracted):
        kept = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in JUNCTIONS)
        lines.append(f"{pairs[index]} {' '.join(rename(node) for node in nodes)} {model} {kept}")
    for name, first, second, value in capacitors:
        lines.append(f"{name} {rename(first)} {rename(second)} {value:.6g}")
    lines.append(f".ends {cell}")
    multipliers = {pairs[index]: round(number(parameters.get("m", "1")))
                   for index, (_, _, _, parameters) in enumerate(extracted)}
    total = sum(value for *_, value in capacitors)
    return "\n".join(lines) + "\n", multipliers, total


def main():
    parser = argparse.ArgumentParser(description="Wrap Magic's merged extraction of a drawn block and check it")
    parser.add_argument("raw", help="ext2spice output written with merge aggressive")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--cell", default="shim_array", help="block: shim_array, or a block whose devices take their schematic paths")
    parser.add_argument("--schematic", help="default cells/CELL.spice")
    args = parser.parse_args()
    try:
        with open(args.raw) as handle:
            raw = handle.read()
        with open(args.schematic or f"cells/{args.cell}.spice") as handle:
            schematic = handle.read()
        if args.cell == "shim_array":
            text, counts, total = merge(raw, schematic)
        else:
            text, multipliers, total = merge_block(raw, schematic, args.cell)
    except (OSError, NetlistError) as error:
        print(f"merged_netlist.py: {error}", file=sys.stderr)
        sys.exit(1)

    with open(args.output, "w") as handle:
        handle.write(text)
    if args.cell == "shim_array":
        for drain, count in counts.items():
            print(f"merged_netlist.py: {drain} has one unit line and one cascode line with M={count}")
    else:
        merged = sorted((path, count) for path, count in multipliers.items() if count > 1)
        print(f"merged_netlist.py: {len(multipliers)} lines, each named by its schematic device; "
              f"{len(merged)} merged, " + ", ".join(f"{path} M={count}" for path, count in merged[:4]) + ", ...")
    print(f"merged_netlist.py: {total * 1e15:.1f} fF of wiring in {args.output}")


if __name__ == "__main__":
    main()
