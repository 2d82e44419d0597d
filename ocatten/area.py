# ----------------------------------------------------------------------------
# area.py  estimated area of the undrawn blocks and coils
# ----------------------------------------------------------------------------
"""Estimate the area of the channel's undrawn blocks from their netlists.

Each device gets a footprint from its size and a fixed allowance for contacts,
heads and spacing, and a block's devices are summed and scaled by a routing
factor. Each coil is a square spiral sized by the modified Wheeler formula.
These are estimates for floor planning, not measurements."""

import argparse
import math
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- allowances
MOS_END_UM = 0.6          # source and drain contacts and spacing along l
MOS_SIDE_UM = 0.6         # diffusion overlap and spacing across w
RESISTOR_HEAD_UM = 1.8    # two contact heads along l
RESISTOR_SIDE_UM = 0.8
CAPACITOR_EDGE_UM = 1.0
ROUTING_FACTOR = 2.0

# ---------------------------------------------------------------- spiral
MU0 = 4e-7 * math.pi
WHEELER_K1 = 2.34         # square spiral
WHEELER_K2 = 2.75
TRACK_UM = 10.0           # top metal width for a Q near 10
GAP_UM = 2.0
HOLLOW = 0.3              # smallest inner to outer diameter ratio
KEEP_OUT_UM = 20.0        # clearance around each coil

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
CAPACITORS = {"cap_cmim", "cap_rfcmim"}
NO_AREA = {"cparasitic"}


class AreaError(Exception):
    pass


def value(text, label):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise AreaError(f"{label}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subckts(path):
    """Device lines of every subcircuit in a SPICE file, continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    # A size given as {name} takes the subcircuit's default for name.
    subckts, current, defaults = {}, None, {}
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            subckts[current] = []
            defaults = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            for key, text in defaults.items():
                fields = [field.replace("{" + key + "}", text) for field in fields]
            subckts[current].append(fields)
    return subckts


def device_um2(fields, label):
    """Footprint of one kit device, or None for a subcircuit of the project's own."""
    params = {}
    words = []
    for field in fields[1:]:
        if "=" in field:
            key, text = field.split("=", 1)
            params[key.lower()] = text
        else:
            words.append(field)
    model = words[-1]
    if model in NO_AREA:
        return 0.0, model
    if model not in MOS | RESISTORS | CAPACITORS:
        return None, model
    try:
        width = value(params["w"], label) * 1e6
        length = value(params["l"], label) * 1e6
    except KeyError as missing:
        raise AreaError(f"{label}: device {fields[0]} has no {missing}") from None
    if model in MOS:
        fingers = int(params.get("ng", "1"))
        return fingers * (length + MOS_END_UM) * (width / fingers + MOS_SIDE_UM), model
    if model in RESISTORS:
        return (width + RESISTOR_SIDE_UM) * (length + RESISTOR_HEAD_UM), model
    return (width + CAPACITOR_EDGE_UM) * (length + CAPACITOR_EDGE_UM), model


def cell_um2(subckts, name, label, depth=0):
    """Summed device footprints of a cell and the subcircuits it places."""
    if name not in subckts:
        raise AreaError(f"{label}: no subcircuit {name}")
    if depth > 10:
        raise AreaError(f"{label}: subcircuit {name} nests too deep")
    total = 0.0
    for fields in subckts[name]:
        area, model = device_um2(fields, label)
        if area is None:
            area = cell_um2(subckts, model, label, depth + 1)
        total += area
    return total


def wheeler(turns, outer, inner):
    """Modified Wheeler inductance of a square spiral, sides in metres."""
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill)


def spiral_um(inductance, track_um=TRACK_UM):
    """Outer side of the smallest hollow square spiral of that inductance."""
    pitch = (track_um + GAP_UM) * 1e-6
    best = None
    for half_turns in range(3, 20):
        turns = half_turns / 2
        # bisection on the outer side, since L rises with it
        low, high = 2 * turns * pitch, 2e-3
        for _ in range(100):
            outer = (low + high) / 2
            if wheeler(turns, outer, outer - 2 * turns * pitch) < inductance:
                low = outer
            else:
                high = outer
        inner = outer - 2 * turns * pitch
        if inner >= HOLLOW * outer and (best is None or outer < best):
            best = outer
    if best is None:
        raise AreaError(f"no hollow spiral gives {inductance:.3g} H")
    return best * 1e6


def estimate(cells, coils):
    rows = []
    for path, name, count in cells:
        subckts = read_subckts(path)
        devices = cell_um2(subckts, name, str(path))
        rows.append((name, count, devices, devices * ROUTING_FACTOR * count))
    for label, inductance, track in coils:
        side = spiral_um(inductance, track) + 2 * KEEP_OUT_UM
        rows.append((label, 1, side * side, side * side))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", action="append", default=[], metavar="FILE:NAME:COUNT",
                        help="a subcircuit, its file and how many the channel places")
    parser.add_argument("--coil", action="append", default=[], metavar="LABEL:HENRY",
                        help="a coil, its inductance and optionally its track in um, for example l16:2.944n:3")
    args = parser.parse_args(argv)
    try:
        cells = []
        for item in args.cell:
            path, name, count = item.split(":")
            cells.append((path, name, int(count)))
        coils = []
        for item in args.coil:
            label, text, *track = item.split(":")
            coils.append((label, value(text, item), float(track[0]) if track else TRACK_UM))
        if not cells and not coils:
            raise AreaError("nothing to estimate")
        rows = estimate(cells, coils)
    except (AreaError, OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print("| Block | Count | Devices or coil, um2 | Estimate, um2 |")
    print("|---|---|---|---|")
    for name, count, devices, total in rows:
        print(f"| {name} | {count} | {devices:.0f} | {total:.0f} |")
    print(f"| total | | | {sum(row[3] for row in rows):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
