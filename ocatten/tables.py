# ----------------------------------------------------------------------------
# tables.py  corner table of a sign-off run for the datasheet
# ----------------------------------------------------------------------------
"""Writes the figures of a sign-off run's spec/values.csv as one Markdown
table, a row for each row of the limits files and a column for each corner.
Mismatch rows give their worst sample."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_bcs")
LIMITS = ("signoff/ocatten.limits.toml", "signoff/ocatten.toml")


def read(path):
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames or ()):
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for entry in reader:
            # a statistic row reads "ss_cold_bcs, sigma of 30 samples"
            corner = entry["where"].replace(",", " ").split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{path}: unknown corner in {entry['where']!r}")
            found.setdefault((entry["row"], corner), []).append((float(entry["value"]), entry["unit"], entry["netlist"]))
    if not found:
        raise ValueError(f"{path}: no figures")
    return found


def worst(entries, lower_bound):
    """The worst of a row's samples: the smallest against a lower bound, else the largest."""
    return (min if lower_bound else max)(entries, key=lambda entry: entry[0]) if entries else None


def table(found, limits):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Unit | Netlist |", "|---" * (len(CORNERS) + 4) + "|"]
    for row, limit in limits:
        cells = [worst(found.get((row, corner)), limit.startswith("min")) for corner in CORNERS]
        known = [cell for cell in cells if cell]
        unit = known[0][1] if known else ""
        netlist = known[0][2] if known else "not run"
        values = [f"{cell[0]:.4g}" if cell else "" for cell in cells]
        lines.append(f"| {row} | {limit} | " + " | ".join(values) + f" | {unit} | {netlist} |")
    return "\n".join(lines)


def limits_of(*paths):
    """(row, limit text) in the order of the files and of their rows."""
    found = []
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        rows = data.get("spec", [])
        if not rows:
            raise ValueError(f"{path}: no [[spec]] rows")
        for spec in rows:
            bound = " ".join(f"{word} {spec[word]:g}" for word in ("min", "max") if word in spec)
            found.append((spec["name"], bound + (" (stretch)" if spec.get("stretch") else "")))
    return found


# ---------------------------------------------------------------- crossings
# (bench, figure, heading, worst is the smallest)
CROSSING_FIGURES = (
    ("chain", "il_db", "Chain loss (dB)", False),
    ("states", "gain_min_db", "Gain (dB)", True),
    ("states", "rms_amp_db", "RMS amplitude (dB)", False),
    ("states", "rms_phase_deg", "RMS phase (deg)", False),
    ("mc_bits", "bit_err_db", "Bit error (dB)", False),
    ("amp", "s11_max_db", "Driver S11 (dB)", False),
    ("amp", "mu_min", "Driver mu", True),
    ("bias_loop", "phase_margin_deg", "Bias margin (deg)", True),
    ("ron_loop", "phase_margin_deg", "Ron margin (deg)", True),
    ("ron_loop", "ron_error_abs_pct", "Ron error (%)", False),
    ("ron_start", "start_ns", "Ron start (ns)", False),
)


def read_crossings(path):
    """{(bench, corner): {figure: value}} from the figure lines of a make crossings record."""
    found = {}
    for line in Path(path).read_text().splitlines():
        head, _, rest = line.partition(": ")
        words = head.split()
        if len(words) != 2 or "=" not in rest:
            continue
        figures = {}
        for item in rest.split(", "):
            name, _, text = item.partition("=")
            try:
                figures[name] = float(text)
            except ValueError:
                raise ValueError(f"{path}: cannot read {item!r}") from None
        found[tuple(words)] = figures
    if not found:
        raise ValueError(f"{path}: no figures")
    return found


def crossing_table(found):
    corners = list(dict.fromkeys(corner for _, corner in found))
    lines = ["| Crossing | " + " | ".join(heading for _, _, heading, _ in CROSSING_FIGURES) + " |",
             "|---" * (len(CROSSING_FIGURES) + 1) + "|"]
    for corner in corners:
        cells = []
        for bench, figure, _, _ in CROSSING_FIGURES:
            value = found.get((bench, corner), {}).get(figure)
            cells.append("none" if value is None else f"{value:.4g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ocatten.tables")
    parser.add_argument("values", help="spec/values.csv of a sign-off run, or runs/crossings.txt with --crossings")
    parser.add_argument("--limits", nargs="+", default=list(LIMITS))
    parser.add_argument("--crossings", action="store_true", help="one row for each crossing of a make crossings record")
    args = parser.parse_args(argv)
    if args.crossings:
        print(crossing_table(read_crossings(args.values)))
    else:
        print(table(read(args.values), limits_of(*args.limits)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
