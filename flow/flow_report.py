#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py  slack, violations and area of the routed sequencer
# ----------------------------------------------------------------------------
"""Time the routed sequencer at the slow and fast corners and count what keeps its route from being clean.

Each corner is a separate OpenROAD session on the final database and its
extracted parasitics, with the flow's own SDC. Any missing file, failed tool
or unread line stops the script before a figure is printed.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SESSION_SECONDS = 600


class ReportError(Exception):
    pass


def one_number(text, pattern, what):
    """The value of the single line matching pattern."""
    found = re.findall(rf"^{pattern}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return float(found[0])


def parse_check_log(text):
    """Figures of one check_route.tcl session."""
    for kind in ("unannotated", "partially unannotated"):
        count = one_number(text, rf"Found {NUMBER} {kind} drivers\.", f"{kind} drivers")
        if count != 0:
            raise ReportError(f"{int(count)} {kind} drivers, so the parasitics are incomplete")

    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise ReportError("check_setup: markers missing")
    if block.group(1).strip():
        raise ReportError("check_setup: " + block.group(1).strip().splitlines()[0])

    figures = {
        "setup_slack_ns": one_number(text, rf"worst slack max {NUMBER}", "setup slack"),
        "hold_slack_ns": one_number(text, rf"worst slack min {NUMBER}", "hold slack"),
        "code_setup_slack_ns": one_number(text, rf"code slack max {NUMBER}", "code setup slack"),
        "code_hold_slack_ns": one_number(text, rf"code slack min {NUMBER}", "code hold slack"),
    }
    for name in ("unrouted_nets", "antenna_violations", "cells"):
        figures[name] = int(one_number(text, rf"{name} (\d+)", name))
    for name in ("die_area_um2", "core_area_um2", "cell_area_um2"):
        figures[name] = one_number(text, rf"{name} {NUMBER}", name)

    # OpenSTA reports an unconstrained design as a huge slack
    for name in ("setup_slack_ns", "hold_slack_ns", "code_setup_slack_ns", "code_hold_slack_ns"):
        if abs(figures[name]) > 1e3:
            raise ReportError(f"{name} of {figures[name]} means no path was timed")
    return figures


def parse_input_delay(text):
    """Clock period and input delay of the code bus, from the SDC's own variables."""
    period = one_number(text, rf"set period\s+{NUMBER}", "SDC period")
    share = one_number(text, rf"set io_share\s+{NUMBER}", "SDC io_share")
    return period, period * share


def code_window(corners, period, input_delay):
    """Setup and hold of the code bus to clk at the macro's pins.

    The SDC lets the code arrive input_delay after the edge, so code may
    settle as late as that plus the setup slack, and change as early as
    input_delay less the hold slack.
    """
    setup = max(period - input_delay - c["code_setup_slack_ns"] for c in corners.values())
    hold = max(input_delay - c["code_hold_slack_ns"] for c in corners.values())
    return setup, hold


def parse_route_log(text):
    """Violations after the last iteration of the detailed router."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not found:
        raise ReportError("route log: no violation count from the detailed router")
    return int(found[-1])


def parse_drc_report(text):
    """Markers in the detailed router's DRC report, which is empty when clean."""
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and markers == 0:
        raise ReportError("DRC report: text without a violation marker")
    return markers


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def run_corner(corner, results, sdc, out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    liberty = Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    for path in (liberty, results / "6_final.odb", results / "6_final.spef", sdc):
        if not path.is_file():
            raise ReportError(f"{path} is missing")

    env = dict(os.environ, CHECK_RESULTS=str(results), CHECK_LIBERTY=str(liberty), CHECK_SDC=str(sdc))
    log = out / f"check_{corner}.log"
    try:
        done = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "check_route.tcl")],
            env=env, cwd=out, capture_output=True, text=True, timeout=SESSION_SECONDS)
    except FileNotFoundError:
        raise ReportError("openroad is not installed")
    except subprocess.TimeoutExpired:
        raise ReportError(f"openroad at {corner} ran past {SESSION_SECONDS} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReportError(f"openroad at {corner} exited with {done.returncode}, see {log}")
    return parse_check_log(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--flow", default=str(ROOT / "build" / "flow"), help="the flow's work folder")
    parser.add_argument("--sdc", default=str(ROOT / "flow" / "sequencer.sdc"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."), help="folder for the session logs")
    args = parser.parse_args()

    flow = Path(args.flow).resolve()
    results = flow / "results" / PLATFORM / DESIGN / "base"
    reports = flow / "reports" / PLATFORM / DESIGN / "base"
    logs = flow / "logs" / PLATFORM / DESIGN / "base"
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        corners = {corner: run_corner(corner, results, Path(args.sdc).resolve(), out) for corner in LIBERTY}
        drc = max(parse_route_log(read(logs / "5_2_route.log")),
                  parse_drc_report(read(reports / "5_route_drc.rpt")))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)

    # Route and area figures come from the database, the same in both sessions
    slow, fast = corners["slow"], corners["fast"]
    unrouted = max(slow["unrouted_nets"], fast["unrouted_nets"])
    antenna = max(slow["antenna_violations"], fast["antenna_violations"])

    print(f"setup_slack_ns = {min(slow['setup_slack_ns'], fast['setup_slack_ns']):.4f}")
    print(f"hold_slack_ns = {min(slow['hold_slack_ns'], fast['hold_slack_ns']):.4f}")
    print(f"violations = {drc + unrouted + antenna}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    code_setup, code_hold = code_window(corners, *parse_input_delay(read(Path(args.sdc))))
    print(f"code_setup_ns = {code_setup:.4f}")
    print(f"code_hold_ns = {code_hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {unrouted}")
    print(f"antenna_violations = {antenna}")
    print(f"die_area_um2 = {slow['die_area_um2']:.1f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.1f}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"cells = {slow['cells']}")


if __name__ == "__main__":
    main()
