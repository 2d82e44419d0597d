#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_spice.py  SPICE subcircuit of kit cells from yosys JSON
# ----------------------------------------------------------------------------
"""Write the mapped sequencer as a SPICE subcircuit of sg13g2_stdcell cells.

Every instance lists its nets in the port order of the cell's .subckt in the
kit's SPICE library, so a cell whose Liberty pins differ from its SPICE pins
stops the build. Bus bits become flat node names (code[5] is code_5) because
ngspice reserves brackets for XSPICE vectors. Cells whose .subckt holds no
device (fill) are left out. With a SPEF file, each net gets a grounded
capacitor of its total extracted capacitance, coupling included.
"""

import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def read_subckts(path):
    """Pin lists and device counts of every .subckt in a SPICE library."""
    pins = {}
    devices = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    current = None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            pins[current] = [f for f in fields[2:] if "=" not in f]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            devices[current] += 1
    return pins, devices


def read_spef(path):
    """Total capacitance in farads of every *D_NET, by unescaped net name."""
    scale = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
    unit = None
    names = {}
    caps = {}
    in_map = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                in_map = False
                continue
            if fields[0] == "*C_UNIT":
                if len(fields) != 3 or fields[2].upper() not in scale:
                    raise ValueError(f"{path}: unknown capacitance unit {line.strip()}")
                unit = float(fields[1]) * scale[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                in_map = True
            elif in_map and len(fields) == 2 and fields[0].startswith("*"):
                names[fields[0]] = fields[1]
            elif fields[0] == "*D_NET":
                in_map = False
                if len(fields) != 3 or unit is None:
                    raise ValueError(f"{path}: unreadable line {line.strip()}")
                name = names.get(fields[1], fields[1])
                caps[name.replace("\\", "")] = float(fields[2]) * unit
    if not caps:
        raise ValueError(f"{path}: no *D_NET")
    return caps


def net_bits(module):
    """Bit number of every net name in the module, bus bits as name[index]."""
    bits = {}
    for name, info in module["netnames"].items():
        offset = info.get("offset", 0)
        if len(info["bits"]) == 1:
            bits[name] = info["bits"][0]
        for position, bit in enumerate(info["bits"]):
            bits.setdefault(f"{name}[{offset + position}]", bit)
    return bits


def flat(name, index, width):
    return name if width == 1 else f"{name}_{index}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="yosys write_json output")
    parser.add_argument("kit_spice", help="sg13g2_stdcell.spice of the kit")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--name", default="sequencer_cells")
    parser.add_argument("--ports", required=True,
                        help="subcircuit port order, e.g. clk,rst_n,code[5:0]")
    parser.add_argument("--spef", help="extracted parasitics, one capacitor a net")
    parser.add_argument("--title", default="kit-cell netlist of the sequencer")
    args = parser.parse_args()

    errors = []
    with open(args.json) as handle:
        design = json.load(handle)
    module = design["modules"][args.top]
    kit, devices = read_subckts(args.kit_spice)

    # Port bits to flat node names
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        for position, bit in enumerate(bits):
            if isinstance(bit, str):
                errors.append(f"port {port} bit {position} is the constant {bit}")
                continue
            node = flat(port, offset + position, len(bits))
            if bit in names:
                errors.append(f"ports {names[bit]} and {node} share one net")
            names[bit] = node

    # Requested order, with buses written msb first
    order = []
    for item in args.ports.split(","):
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if match:
            base, high, low = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if high >= low else 1
            order += [f"{base}_{i}" for i in range(high, low + step, step)]
        else:
            order.append(item)
    missing = set(names.values()) ^ set(order)
    if missing:
        errors.append(f"--ports and the module ports differ in {sorted(missing)}")

    # Instances
    instances = []
    counts = {}
    dropped = {}
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in kit:
            errors.append(f"{cell_name}: {kind} has no .subckt in the kit")
            continue
        if devices[kind] == 0:
            dropped[kind] = dropped.get(kind, 0) + 1
            continue
        signal = set(kit[kind]) - set(SUPPLIES)
        connected = set(cell["connections"])
        if connected != signal:
            errors.append(f"{cell_name}: {kind} pins {sorted(connected)} "
                          f"differ from SPICE pins {sorted(signal)}")
            continue
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"][pin]
            if len(bits) != 1 or isinstance(bits[0], str):
                errors.append(f"{cell_name}: pin {pin} is tied to {bits}")
                nodes.append("?")
                continue
            nodes.append(names.setdefault(bits[0], f"n{bits[0]}"))
        counts[kind] = counts.get(kind, 0) + 1
        instances.append(f"X{index} {' '.join(nodes)} {kind}")

    # Wire capacitance
    capacitors = []
    if args.spef:
        try:
            caps = read_spef(args.spef)
        except (OSError, ValueError) as error:
            errors.append(str(error))
            caps = {}
        bits = net_bits(module)
        connected = set(names.values())
        placed = set()
        for net, farads in sorted(caps.items()):
            if net not in bits or isinstance(bits[net], str):
                errors.append(f"SPEF net {net} is not a net of {args.top}")
                continue
            node = names.get(bits[net])
            if node not in connected:
                errors.append(f"SPEF net {net} reaches no cell or port")
                continue
            if node in placed:
                errors.append(f"SPEF net {net} is a second name of node {node}")
                continue
            placed.add(node)
            if farads > 0:
                capacitors.append((node, farads))

    if errors:
        for error in errors:
            print(f"netlist_spice: {error}", file=sys.stderr)
        sys.exit(1)

    # Write
    rule = "* " + "-" * 76
    with open(args.output, "w") as handle:
        handle.write(f"{rule}\n* {args.output.split('/')[-1]}  "
                     f"{args.title}\n{rule}\n")
        for kind in sorted(counts):
            handle.write(f"* {counts[kind]:3d}  {kind}\n")
        for kind in sorted(dropped):
            handle.write(f"* {dropped[kind]:3d}  {kind} left out, no devices\n")
        if capacitors:
            total = sum(farads for _, farads in capacitors)
            handle.write(f"* wire capacitance {total * 1e15:.2f} fF on "
                         f"{len(capacitors)} nets, from {args.spef.split('/')[-1]}\n")
        handle.write("\n.subckt {} {} vdd vss\n".format(args.name, " ".join(order)))
        handle.write("\n".join(instances) + "\n")
        if capacitors:
            handle.write("\n* wire capacitance\n")
            for index, (node, farads) in enumerate(capacitors, 1):
                handle.write(f"C{index} {node} vss {farads * 1e15:.4g}f\n")
        handle.write(f".ends {args.name}\n")
    print(f"netlist_spice: {len(instances)} cells, "
          f"{sum(n for k, n in counts.items() if 'df' in k)} flops, "
          f"{len(capacitors)} wire capacitors -> {args.output}")


if __name__ == "__main__":
    main()
