#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sizes.py  section device sizes for the chain layout script
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    number = float(match.group(1)) * scale.get(match.group(2), 1.0)
    return number * 1e6


def read_subckt(path, name):
    devices, ports, inside = [], None, False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside:
            if "cparasitic" in line.lower():
                print(f"sizes.py: warning: {path.name} carries wire loads: {line}", file=sys.stderr)
                continue
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nets = [w for w in words[1:] if "=" not in w]
            devices.append({"name": words[0], "model": nets[-1], "nets": nets[:-1],
                            "params": {k.lower(): v for k, v in params.items()}})
    if ports is None:
        raise SystemExit(f"sizes.py: no subcircuit {name} in {path}")
    return ports, devices


def strip(device):
    w = value(device["params"]["w"])
    l = value(device["params"]["l"])
    if device["params"].get("b", "0") != "0":
        raise SystemExit(f"sizes.py: {device['name']} has b other than 0")
    return w, l


def chain(devices, prefix, start, end):
    """Series strips from start to end, in order, as (w, l, top net, bottom net)."""
    pattern = re.compile(rf"^{prefix}(_\d+)?$", re.I)
    group = [d for d in devices if pattern.match(d["name"]) and d["model"] == "rppd"]
    if not group:
        raise SystemExit(f"sizes.py: no strips {prefix}")
    ordered, node = [], start
    while group:
        step = [d for d in group if node in d["nets"][:2]]
        if len(step) != 1:
            raise SystemExit(f"sizes.py: {prefix} is not a simple chain at {node}")
        device = step[0]
        group.remove(device)
        a, b = device["nets"][:2]
        other = b if a == node else a
        ordered.append((*strip(device), node, other))
        node = other
    if node != end:
        raise SystemExit(f"sizes.py: {prefix} ends at {node}, not {end}")
    return ordered


def parallel(devices, prefix, a, b):
    pattern = re.compile(rf"^{prefix}\d*$", re.I)
    group = [d for d in devices if pattern.match(d["name"]) and d["model"] == "rppd"]
    for device in group:
        if set(device["nets"][:2]) != {a, b}:
            raise SystemExit(f"sizes.py: {device['name']} is not across {a} and {b}")
    if not group:
        raise SystemExit(f"sizes.py: no strips {prefix}")
    return [strip(d) for d in group]


def switch(devices, name):
    device = next((d for d in devices if d["name"].upper() == name), None)
    if device is None:
        raise SystemExit(f"sizes.py: no switch {name}")
    w, l = value(device["params"]["w"]), value(device["params"]["l"])
    fingers = int(device["params"].get("ng", "1"))
    if fingers % 2:
        raise SystemExit(f"sizes.py: {name} needs an even finger count for the drawn bars")
    return w / fingers, l, fingers


def single(devices, name):
    device = next((d for d in devices if d["name"].upper() == name), None)
    return None if device is None else strip(device)


def gate(devices, prefix, port, node):
    """Gate resistor strips from the port to the gate, or None."""
    pattern = re.compile(rf"^{prefix}(_\d+)?$", re.I)
    if not any(pattern.match(d["name"]) for d in devices):
        return None
    return [item[:2] for item in chain(devices, prefix, port, node)]


def tcl_list(items):
    return "{" + " ".join(tcl_list(i) if isinstance(i, (list, tuple)) else
                          (f"{i:.4g}" if isinstance(i, float) else str(i)) for i in items) + "}"


def section(cell):
    ports, devices = read_subckt(CELLS / f"{cell}.sp", cell)
    out = {}
    out["rgs"] = gate(devices, "XRGS", "gs", "gsg")
    out["rgp"] = gate(devices, "XRGP", "gp", "gpg")
    if "line" in ports:
        out["kind"] = "shunt"
        out["r2"] = chain(devices, "XR2", "line", "drain")
        out["msh"] = switch(devices, "XMSH")
        out["cph"] = single(devices, "XCPH")
        return out
    out["mse"] = switch(devices, "XMSE")
    if "lc" in ports:
        out["kind"] = "pi"
        out["r1a"] = chain(devices, "XR1A", "in", "draina")
        out["r1b"] = chain(devices, "XR1B", "out", "drainb")
        out["r2"] = chain(devices, "XR2", "in", "lc")
        out["msa"] = switch(devices, "XMSA")
        out["msb"] = switch(devices, "XMSB")
    else:
        out["kind"] = "t"
        out["r1a"] = parallel(devices, "XR1A", "in", "mid")
        out["r1c"] = parallel(devices, "XR1C", "mid", "out")
        out["r2"] = chain(devices, "XR2", "mid", "drain")
        out["msh"] = switch(devices, "XMSH")
        out["cph"] = single(devices, "XCPH")
    return out


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/att_chain_sizes.tcl")
    ports, top = read_subckt(CELLS / "att_chain.sp", "att_chain")
    lines = ["# generated by layout/sizes.py from cells/att_*.sp", ""]
    order = []
    used = {net for device in top for net in device["nets"]}
    for device in top:
        if device["model"] == "rhigh":
            w, l = strip(device)
            lines.append(f"set bleed {tcl_list([w, l])}")
            continue
        cell = device["model"]
        order.append(device["name"].lower())
        data = section(cell)
        nets = device["nets"]
        if data["kind"] == "shunt":
            # The bit's series gate is a chain port that nothing inside uses,
            # drawn as a bare pin so that the port list stays whole.
            spare = "gs" + nets[-2][2:]
            if spare in used or spare not in ports:
                raise SystemExit(f"sizes.py: no unused port {spare} for {device['name']}")
            entry = [("cell", cell), ("in", nets[0]), ("out", nets[0]), ("gs", spare), ("gp", nets[-2])]
        else:
            entry = [("cell", cell), ("in", nets[0]), ("out", nets[1])]
            if data["kind"] == "pi":
                entry.append(("lc", nets[2]))
            entry += [("gs", nets[-3]), ("gp", nets[-2])]
        for key, item in data.items():
            if item is None:
                continue
            entry.append((key, item))
        body = " ".join(f"{k} {tcl_list(v) if isinstance(v, (list, tuple)) else v}" for k, v in entry)
        lines.append(f"set section({device['name'].lower()}) {{{body}}}")
    lines.append(f"set sections {tcl_list(order)}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")

    # coil values for the chain bench, from the channel netlist
    coils = {}
    for raw in (CELLS / "ocatten.sp").read_text().splitlines():
        words = raw.split()
        if words and words[0].upper() in ("XL8", "XL16"):
            found = dict(w.lower().split("=", 1) for w in words if "=" in w)
            coils[words[0].lower()] = (found["l"], found.get("w", "10u"))
    if set(coils) != {"xl8", "xl16"}:
        raise SystemExit("sizes.py: XL8 and XL16 not found in cells/ocatten.sp")
    (target.parent / "chain_coils.sp").write_text(
        "* generated by layout/sizes.py from cells/ocatten.sp\n"
        f".param l8_coil={coils['xl8'][0]} l16_coil={coils['xl16'][0]}\n"
        f".param l8_track={coils['xl8'][1]} l16_track={coils['xl16'][1]}\n")


if __name__ == "__main__":
    main()
