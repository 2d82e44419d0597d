# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a states run folder
# ----------------------------------------------------------------------------
"""Draws the relative attenuation and phase of all 64 states, and the RMS
errors against frequency, from the Touchstone files of one states run, or
the output envelope through one code change from glitch runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import glitch, measure  # noqa: E402


def states(folder):
    frequency, reference = measure.read_touchstone(Path(folder, "state_00.s2p"))
    s21 = np.empty((64, len(frequency)), complex)
    for code in range(64):
        grid, s = measure.read_touchstone(Path(folder, f"state_{code:02d}.s2p"))
        if not np.array_equal(grid, frequency):
            raise ValueError(f"state {code} has another frequency grid")
        s21[code] = s[:, 1, 0]
    return frequency, s21


def draw(folder, target, title):
    frequency, s21 = states(folder)
    ghz = frequency / 1e9
    attenuation = 20 * np.log10(np.abs(s21[0] / s21))
    phase = np.degrees(np.angle(s21 / s21[0]))
    error = attenuation - 0.5 * np.arange(64)[:, None]

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4), dpi=80)
    for code in range(64):
        axes[0].plot(ghz, attenuation[code], color="tab:blue", linewidth=0.6)
        axes[1].plot(ghz, phase[code], color="tab:orange", linewidth=0.6)
    axes[2].plot(ghz, np.sqrt(np.mean(error[1:] ** 2, axis=0)), label="amplitude (dB)")
    axes[2].plot(ghz, np.sqrt(np.mean(phase[1:] ** 2, axis=0)) / 10, label="phase (deg / 10)")
    axes[0].set_title("relative attenuation (dB)")
    axes[1].set_title("relative phase (deg)")
    axes[2].set_title("RMS error over 63 states")
    axes[2].legend(fontsize=8)
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    return 0


def change_envelope(path, codes):
    """Envelope in dB around the first change that applies codes, from its clock edge."""
    table = glitch.read_table(path)
    centre, amplitude = glitch.envelope(table["time"], table["rfout"])
    for change in glitch.changes(table):
        if change["codes"] == codes:
            edge = change["edge"]
            inside = (centre > edge - 5e-9) & (centre < edge + 25e-9)
            return (centre[inside] - edge) * 1e9, 20 * np.log10(amplitude[inside])
    raise ValueError(f"{path}: no change through {codes}")


def draw_change(runs, target, codes, title):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    for label, path in runs:
        time_ns, level_db = change_envelope(path, codes)
        axis.plot(time_ns, level_db, label=label, linewidth=0.9)
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("output envelope (dBV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "glitch":
        parser = argparse.ArgumentParser(prog="ocatten.plots glitch")
        parser.add_argument("target", help="PNG file to write")
        parser.add_argument("runs", nargs="+", metavar="LABEL=FILE", help="glitch.txt of a glitch run and its label")
        parser.add_argument("--codes", default="31,32", help="codes of the change, comma separated")
        parser.add_argument("--title", default="code 31 to 32 at 2.4 GHz")
        args = parser.parse_args(argv[1:])
        runs = [run.split("=", 1) for run in args.runs]
        return draw_change(runs, args.target, [int(code) for code in args.codes.split(",")], args.title)
    parser = argparse.ArgumentParser(prog="ocatten.plots")
    parser.add_argument("folder", help="run folder of the states bench")
    parser.add_argument("target", help="PNG file to write")
    parser.add_argument("--title", default="ocatten, all 64 states")
    args = parser.parse_args(argv)
    return draw(args.folder, args.target, args.title)


if __name__ == "__main__":
    sys.exit(main())
