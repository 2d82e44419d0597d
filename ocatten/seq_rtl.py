# ----------------------------------------------------------------------------
# seq_rtl.py  Icarus run of the sequencer testbench
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

SOURCES = [
    ROOT / "rtl" / "seq_tb.sv",
    ROOT / "rtl" / "sequencer.sv",
    ROOT / "build" / "rtl" / "sg13g2_lgcp_1.v",
    PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v",
]
TOP = "seq_tb"

RESULT = re.compile(r"^seq_tb (failures|unknown_outputs) (\d+)$")
CASES = re.compile(r"^seq_tb cases (\d+) clocks (\d+)$")
END = "seq_tb end"
FAILURE_PREFIX = "FAIL "


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# log
# ----------------------------------------------------------------------------

def parse_log(text):
    """Return {'failures': n, 'unknown_outputs': n} from the testbench log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunError("testbench log is empty")

    # vvp adds its own line for $finish after the end marker
    end_lines = [index for index, line in enumerate(lines) if line == END]
    if len(end_lines) != 1:
        raise RunError(f"testbench end marker found {len(end_lines)} times, expected once")
    end = end_lines[0]
    tail = lines[end + 1:]
    if len(tail) > 1 or (tail and "$finish called" not in tail[0]):
        raise RunError(f"unexpected output after the end marker: {tail[0]!r}")

    results = {}
    cases = None
    failure_lines = 0
    for line in lines[:end]:
        if line.startswith(FAILURE_PREFIX):
            failure_lines += 1
            continue
        match = RESULT.match(line)
        if match:
            name, value = match.group(1), int(match.group(2))
            if name in results:
                raise RunError(f"{name} printed twice")
            results[name] = value
            continue
        match = CASES.match(line)
        if match:
            cases = int(match.group(1))
            continue
        if line.startswith("seq_tb"):
            raise RunError(f"unreadable testbench line: {line!r}")
        raise RunError(f"unexpected testbench output: {line!r}")

    for name in ("failures", "unknown_outputs"):
        if name not in results:
            raise RunError(f"testbench printed no {name}")
    if not cases:
        raise RunError("testbench ran no cases")

    # Only the first failures are printed, but never more than are counted.
    if failure_lines > results["failures"] or (results["failures"] > 0) != (failure_lines > 0):
        raise RunError(f"{failure_lines} failure lines against a count of {results['failures']}")
    return results


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

def _run(command, log, folder):
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise RunError(f"{command[0]} not found") from None
    if status != 0:
        raise RunError(f"{command[0]} exited with status {status}, see {log}")


def run(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise RunError(f"{source}: file not found (run make rtl first)")

    program = folder / f"{TOP}.vvp"
    log = folder / f"{TOP}.log"
    program.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    _run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program)]
         + [str(source) for source in SOURCES], folder / "iverilog.log", folder)
    _run(["vvp", "-n", str(program)], log, folder)
    return parse_log(log.read_text(errors="replace"))


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m ocatten.seq_rtl [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("seq_rtl: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        results = run(folder)
    except RunError as error:
        print(f"seq_rtl: {error}", file=sys.stderr)
        return 1

    print(f"failures = {results['failures']}")
    print(f"unknown_outputs = {results['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
