"""Merge the parallel switch fingers of Magic's extracted netlist.

Magic writes every finger of a switch as its own instance (356 for 14
switches). Fingers with the same nets and the same sizes, areas and
perimeters are one device with m fingers, which the kit's MOS model
multiplies exactly (its PSP instance takes mult=m), so the merged netlist
carries every extracted capacitor and junction unchanged and simulates
several times faster. A finger drawn drain-for-source is the same device
with its drain and source values exchanged.

Each poly resistor's capacitance is counted once. Magic puts the heads,
contacts and metal on the terminals and the body on a floating node, while
the kit's rppd and rhigh models at postsim=0 add half of body and head at
each terminal again. The resistors keep their postsim=0 resistance with the
model's capacitance set to zero (a=0 p=0), and each floating body is folded
half into each end of its own resistor.

Usage: python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import collections
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")
RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rhigh)\s+(.*)$")
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
GROUND = "vss"


def params(text):
    """Parse 'k=v k=v' into an ordered dict of strings."""
    return dict(tok.split("=", 1) for tok in text.split())


def key_of(d, g, s, b, model, p):
    """One key for a finger and for its drain-source mirror image."""
    side_d = (d, p.get("ad", "0"), p.get("pd", "0"))
    side_s = (s, p.get("as", "0"), p.get("ps", "0"))
    lo, hi = sorted([side_d, side_s])
    rest = tuple(sorted((k, v) for k, v in p.items()
                        if k not in ("ad", "pd", "as", "ps", "m")))
    return (model, g, b, lo, hi, rest)


def merge(lines):
    """Return the netlist lines with parallel fingers merged."""
    groups = {}
    order = []
    out = []
    for line in lines:
        hit = MOS.match(line.strip())
        if not hit:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = hit.groups()
        p = params(rest)
        if p.get("m", "1") != "1":
            raise SystemExit(f"merge_fingers: {name} already has m={p['m']}")
        k = key_of(d, g, s, b, model, p)
        if k not in groups:
            groups[k] = [name, 0]
            order.append(k)
            out.append(k)
        groups[k][1] += 1
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, g, b, lo, hi, rest = item
            name, count = groups[item]
            kv = " ".join(f"{k}={v}" for k, v in rest)
            text.append(f"{name} {lo[0]} {g} {hi[0]} {b} {model} "
                        f"ad={lo[1]} pd={lo[2]} as={hi[1]} ps={hi[2]} "
                        f"{kv} m={count}\n")
        else:
            text.append(item)
    return text, len(order)


# ---------------------------------------------------------------- resistor bodies
def farads(text):
    """Magic writes plain floats, and the SPICE suffixes are read too."""
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def body_owners(resistors, couplings, floating):
    """Pair every floating body with one resistor.

    A body couples most strongly to its own two terminals, but also to the
    terminals of its neighbours in a row, so the pairs are taken greedily
    from the strongest coupling to a resistor's non-ground terminals down.
    A dummy strip with both ends on vss takes a body left over, which
    couples to no other net.
    """
    if len(resistors) != len(floating):
        raise SystemExit(f"merge_fingers: {len(resistors)} resistors but "
                         f"{len(floating)} floating bodies")
    pairs = sorted(((-sum(couplings[body].get(net, 0.0) for net in set(ends) - {GROUND}), row, column)
                    for row, (_, ends) in enumerate(resistors)
                    for column, body in enumerate(floating)))
    taken_rows, taken_columns, chosen = set(), set(), []
    for _, row, column in pairs:
        if row not in taken_rows and column not in taken_columns:
            taken_rows.add(row)
            taken_columns.add(column)
            chosen.append((row, column))
    owners = {}
    for row, column in chosen:
        name, ends = resistors[row]
        body = floating[column]
        signal = [couplings[body].get(net, 0.0) for net in set(ends) - {GROUND}]
        strongest = max((value for net, value in couplings[body].items() if net != GROUND),
                        default=0.0)
        if signal and min(signal) < 0.2 * strongest:
            raise SystemExit(f"merge_fingers: body {body} of {name} hardly couples to {ends}")
        owners[body] = ends
    return owners


def fold_bodies(lines):
    """Return the lines with each resistor body folded into its ends."""
    used = collections.Counter()
    couplings = collections.defaultdict(dict)
    resistors = []
    ports = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
        elif words[0].startswith("X"):
            nets = [w for w in words[1:] if "=" not in w][:-1]
            used.update(nets)
            hit = RES.match(line.strip())
            if hit:
                resistors.append((hit.group(1), (hit.group(2), hit.group(3))))
        elif CAP.match(line.strip()):
            _, a, b, value = CAP.match(line.strip()).groups()
            couplings[a][b] = couplings[a].get(b, 0.0) + farads(value)
            couplings[b][a] = couplings[b].get(a, 0.0) + farads(value)
    floating = sorted(net for net in couplings
                      if used[net] == 0 and net not in ports and net != GROUND)
    if not resistors:
        return list(lines), 0
    owners = body_owners(resistors, couplings, floating)

    # Every capacitor on a body moves half to each end of its resistor, and
    # a capacitor that then joins a net to itself is dropped.
    def spread(net):
        if net in owners:
            a, b = owners[net]
            return [(a, 0.5), (b, 0.5)]
        return [(net, 1.0)]

    folded = collections.defaultdict(float)
    out = []
    for line in lines:
        hit = CAP.match(line.strip())
        if hit and (hit.group(2) in owners or hit.group(3) in owners):
            for a, wa in spread(hit.group(2)):
                for b, wb in spread(hit.group(3)):
                    if a != b:
                        folded[tuple(sorted((a, b)))] += farads(hit.group(4)) * wa * wb
            continue
        hit = RES.match(line.strip())
        if hit:
            line = line.rstrip("\n") + " a=0 p=0\n"
        out.append(line)
    extra = [f"Cbody{index} {a} {b} {value:.5g}\n"
             for index, ((a, b), value) in enumerate(sorted(folded.items()))]
    end = next(i for i in range(len(out) - 1, -1, -1) if out[i].lower().startswith(".ends"))
    return out[:end] + extra + out[end:], len(owners)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    fingers = sum(1 for ln in lines if MOS.match(ln.strip()))
    if fingers == 0:
        raise SystemExit(f"merge_fingers: no MOS instance in {sys.argv[1]}")
    text, devices = merge(lines)
    text, bodies = fold_bodies(text)
    head = (f"* generated by layout/merge_fingers.py from {sys.argv[1]}: "
            f"{fingers} fingers merged into {devices} devices, "
            f"{bodies} resistor bodies folded into their ends\n")
    with open(sys.argv[2], "w") as f:
        f.write(head)
        f.writelines(text)
    print(f"merge_fingers: {fingers} fingers -> {devices} devices, {bodies} resistor bodies folded")


if __name__ == "__main__":
    main()
