# ----------------------------------------------------------------------------
# glitch.py  envelope excursions through code changes
# ----------------------------------------------------------------------------

import math
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .measure import MeasureError, read_text

TONE_HZ = 2.4e9
BIT_COUNT = 6
MIN_POINTS_PER_PERIOD = 20

SETTLE_DB = 0.1
FINAL_SPAN_NS = 5.0
MIN_DWELL_NS = 20.0
GROUP_GAP_NS = 15.0
MIN_CODE_NS = 1.0

COLUMNS = ["rfout", "vgh", "clk", "ready"] + [f"att{bit}" for bit in range(BIT_COUNT)]


class GlitchError(Exception):
    pass


# ----------------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------------

def _column_key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_table(path):
    """Columns of a wrdata file with a header line, by their short names."""
    path = Path(path)
    try:
        text = read_text(path)
    except MeasureError as error:
        raise GlitchError(str(error)) from None
    lines = [line for line in text.splitlines() if line.strip()]

    names = [_column_key(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise GlitchError(f"{path}: header must start with time")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise GlitchError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise GlitchError(f"{path} line {number}: {len(tokens)} values, "
                              f"expected {len(names)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise GlitchError(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if len(rows) < 2 * MIN_POINTS_PER_PERIOD:
        raise GlitchError(f"{path}: too short, {len(rows)} rows")
    if not np.all(np.isfinite(data)):
        raise GlitchError(f"{path}: values that are not finite")

    table = {name: data[:, names.index(name)] for name in ["time"] + COLUMNS}
    time = table["time"]
    step = np.diff(time)
    if np.any(step <= 0):
        raise GlitchError(f"{path}: time does not increase")
    if np.max(step) > 1.0 / TONE_HZ / MIN_POINTS_PER_PERIOD:
        raise GlitchError(f"{path}: largest step {np.max(step) * 1e12:.4g} ps leaves fewer "
                          f"than {MIN_POINTS_PER_PERIOD} samples in an RF period")
    return table


# ----------------------------------------------------------------------------
# envelope and logic
# ----------------------------------------------------------------------------

def envelope(time, voltage, tone_hz=TONE_HZ):
    """Tone amplitude by quadrature over one sliding period.

    The samples are first put on a grid of a whole number of points per
    period, so that the window spans the period exactly and the harmonics
    and the double-frequency term cancel. A linear resampling left 0.02 dB
    of ripple at 10 ps, which is a fifth of the settling band, so a cubic
    spline is used. Returns the window centres and the amplitude."""
    period = 1.0 / tone_hz
    points = int(math.ceil(period / np.min(np.diff(time))))
    step = period / points
    grid = np.arange(time[0], time[-1], step)
    if len(grid) <= points:
        raise GlitchError("data shorter than one RF period")
    samples = CubicSpline(time, voltage)(grid)
    product = samples * np.exp(-2j * math.pi * tone_hz * grid)
    total = np.concatenate(([0], np.cumsum(product)))
    window = total[points:] - total[:-points]
    centre = grid[:len(window)] + (points - 1) * step / 2
    return centre, 2.0 / points * np.abs(window)


def rising_edges(time, values, threshold):
    high = values > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    return time[index + 1]


def code_segments(table, threshold):
    """Codes that att holds for at least MIN_CODE_NS, as (start, code).

    A code seen for a shorter time is a skew between bits on one edge."""
    time = table["time"]
    code = np.zeros(len(time), dtype=int)
    for bit in range(BIT_COUNT):
        code |= (table[f"att{bit}"] > threshold).astype(int) << bit
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(time)]))

    segments = []
    for start, stop in zip(starts, stops):
        long_enough = time[stop - 1] - time[start] >= MIN_CODE_NS * 1e-9
        if not long_enough and start > 0 and stop < len(time):
            continue
        if segments and segments[-1][1] == code[start]:
            continue
        segments.append((time[start], int(code[start])))
    return segments


# ----------------------------------------------------------------------------
# changes
# ----------------------------------------------------------------------------

def changes(table):
    """Groups code changes closer than GROUP_GAP_NS into one change.

    Each change is a dict with its codes in order, the clock edge that
    applied the first of them and the edge of the next change (or the end
    of the data). Changes before ready has been high for MIN_DWELL_NS are
    left out, because they belong to the wake-up."""
    time = table["time"]
    threshold = 0.5 * np.max(table["clk"])
    if threshold <= 0:
        raise GlitchError("clk never rises")
    edges = rising_edges(time, table["clk"], threshold)
    segments = code_segments(table, threshold)
    ready = table["ready"] > threshold

    groups = []
    for (start, code), (_, before) in zip(segments[1:], segments[:-1]):
        if groups and start - groups[-1]["last"] < GROUP_GAP_NS * 1e-9:
            groups[-1]["codes"].append(code)
            groups[-1]["last"] = start
        else:
            groups.append({"codes": [before, code], "first": start, "last": start})

    for group in groups:
        earlier = edges[edges <= group["first"]]
        if not len(earlier):
            raise GlitchError(f"att changes at {group['first'] * 1e9:.6g} ns "
                              "before the first clock edge")
        group["edge"] = earlier[-1]
    for group, following in zip(groups, groups[1:] + [None]):
        group["end"] = following["edge"] if following else time[-1]

    active = []
    previous_edge = time[0]
    for group in groups:
        since = (time >= group["edge"] - MIN_DWELL_NS * 1e-9) & (time <= group["end"])
        dwell = group["edge"] - previous_edge
        previous_edge = group["edge"]
        if group["edge"] - time[0] < MIN_DWELL_NS * 1e-9 or not np.all(ready[since]):
            continue
        if dwell < MIN_DWELL_NS * 1e-9:
            raise GlitchError(f"change at {group['edge'] * 1e9:.6g} ns follows the one "
                              f"before by {dwell * 1e9:.4g} ns, less than {MIN_DWELL_NS:g} ns")
        active.append(group)
    if not active:
        raise GlitchError("no code change with ready high")
    return active


def final_span(centre, values, end):
    """Envelope samples of the last FINAL_SPAN_NS before end, leaving the
    last period out so that no window reaches past end."""
    period = 1.0 / TONE_HZ
    inside = (centre >= end - FINAL_SPAN_NS * 1e-9) & (centre <= end - period)
    if np.count_nonzero(inside) < 2:
        raise GlitchError(f"no envelope in the {FINAL_SPAN_NS:g} ns before "
                          f"{end * 1e9:.6g} ns")
    return values[inside]


def measure(path):
    table = read_table(path)
    time = table["time"]
    centre, amplitude = envelope(time, table["rfout"])
    if np.min(amplitude) <= 0:
        raise GlitchError(f"{path}: the envelope reaches zero")
    level = 20 * np.log10(amplitude)
    vgh = np.interp(centre, time, table["vgh"])

    # settled level of every dwell, by code
    found = changes(table)
    settled = {}
    for group in found:
        settled.setdefault(group["codes"][0], []).append(
            np.mean(final_span(centre, level, group["edge"])))
        settled.setdefault(group["codes"][-1], []).append(
            np.mean(final_span(centre, level, group["end"])))

    report = []
    for group in found:
        edge, end = group["edge"], group["end"]
        before = np.mean(final_span(centre, level, edge))
        tail = final_span(centre, level, end)
        final = np.mean(tail)
        levels = [before, final]
        for code in group["codes"][1:-1]:
            if code not in settled:
                raise GlitchError(f"{path}: code {code}, applied at {edge * 1e9:.6g} ns, "
                                  "never settles in the file")
            levels.append(np.mean(settled[code]))

        during = (centre >= edge) & (centre <= end - 1.0 / TONE_HZ)
        above = np.max(level[during]) - max(levels)
        below = min(levels) - np.min(level[during])
        excursion = max(above, below, 0.0)

        # settling, from the clock edge to the last sample off the final level
        off = during & (np.abs(level - final) > SETTLE_DB)
        settle = None
        if np.max(np.abs(tail - final)) <= SETTLE_DB:
            settle = (centre[off][-1] - edge) if np.any(off) else 0.0

        vgh_before = np.mean(final_span(centre, vgh, edge))
        droop = max(vgh_before - np.min(vgh[during]), 0.0)
        report.append({"edge": edge, "codes": group["codes"], "excursion": excursion,
                       "above": above, "below": below, "settle": settle, "droop": droop})
    return report


def figures(report):
    result = {"glitch_db": max(change["excursion"] for change in report)}
    settles = [change["settle"] for change in report]
    if all(settle is not None for settle in settles):
        result["settle_ns"] = max(settles) * 1e9
    result["vgh_droop_mv"] = max(change["droop"] for change in report) * 1e3
    return result


def format_report(report):
    lines = ["edge_ns codes excursion_db above_db below_db settle_ns droop_mv"]
    for change in report:
        codes = ">".join(str(code) for code in change["codes"])
        settle = "unsettled" if change["settle"] is None else f"{change['settle'] * 1e9:.3f}"
        lines.append(f"{change['edge'] * 1e9:.2f} {codes} {change['excursion']:.3f} "
                     f"{change['above']:.3f} {change['below']:.3f} {settle} "
                     f"{change['droop'] * 1e3:.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("glitch: usage: python3 -m ocatten.glitch FILE", file=sys.stderr)
        return 2
    path = Path(argv[0])

    warnings.simplefilter("ignore")
    try:
        report = measure(path)
    except GlitchError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    result = figures(report)

    # one line a change beside the data, for finding the worst one
    (path.parent / (path.stem + "_changes.txt")).write_text(format_report(report))
    for change in report:
        if change["settle"] is None:
            print(f"glitch: change at {change['edge'] * 1e9:.6g} ns is not within "
                  f"{SETTLE_DB:g} dB of its final level by the next change",
                  file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
