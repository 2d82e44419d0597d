#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_spice.py  SPICE subcircuit of kit cells from yosys JSON
# ----------------------------------------------------------------------------
"""Write the mapped sequencer as a SPICE subcircuit of sg13g2_stdcell cells.

Every instance lists its nets in the port order of the cell's .subckt in the
kit's SPICE library, so a cell whose Liberty pins differ from its SPICE pins
stops the build. Bus bits become flat node names (code[5] is code_5) because
ngspice reserves brackets for XSPICE vectors.
"""

import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def read_subckts(path):
    """Pin lists of every .subckt in a SPICE library, continuation lines joined."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return pins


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
    args = parser.parse_args()

    errors = []
    with open(args.json) as handle:
        design = json.load(handle)
    module = design["modules"][args.top]
    kit = read_subckts(args.kit_spice)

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
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in kit:
            errors.append(f"{cell_name}: {kind} has no .subckt in the kit")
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

    if errors:
        for error in errors:
            print(f"netlist_spice: {error}", file=sys.stderr)
        sys.exit(1)

    # Write
    rule = "* " + "-" * 76
    with open(args.output, "w") as handle:
        handle.write(f"{rule}\n* {args.output.split('/')[-1]}  "
                     f"kit-cell netlist of the sequencer\n{rule}\n")
        for kind in sorted(counts):
            handle.write(f"* {counts[kind]:3d}  {kind}\n")
        handle.write("\n.subckt {} {} vdd vss\n".format(args.name, " ".join(order)))
        handle.write("\n".join(instances) + "\n")
        handle.write(f".ends {args.name}\n")
    print(f"netlist_spice: {len(instances)} cells, "
          f"{sum(n for k, n in counts.items() if 'df' in k)} flops -> {args.output}")


if __name__ == "__main__":
    main()
