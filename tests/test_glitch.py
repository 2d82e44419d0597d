# ----------------------------------------------------------------------------
# test_glitch.py  known-answer checks of the glitch figures
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocatten import glitch
from ocatten.glitch import GlitchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "glitch"
STEP_S = 10e-12
VDD = 1.2
HEADER = ("time v(rfout) v(xdut.vgh) v(clk) v(ready) "
          "v(att5) v(att4) v(att3) v(att2) v(att1) v(att0)")


# ----------------------------------------------------------------------------
# case files
# ----------------------------------------------------------------------------

def read_case(path):
    case = {"code": [], "envelope": [], "vgh": [], "expect": {}, "tau": None}
    for line in path.read_text().splitlines():
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        key, values = tokens[0], tokens[1:]
        if key == "expect":
            case["expect"][values[0]] = (float(values[1]), float(values[2]))
        elif key in ("end", "tau"):
            case[key] = float(values[0])
        else:
            case[key].append(tuple(float(value) for value in values))
    return case


def render(case, path):
    """The case as the bench's wrdata file, with a 2.4 GHz tone of the given
    envelope, a 100 MHz clock and 50 ps att edges."""
    time = np.arange(0, case["end"] * 1e-9 + STEP_S / 2, STEP_S)
    nanoseconds = time * 1e9

    points = np.array(case["envelope"])
    amplitude = np.interp(nanoseconds, points[:, 0], points[:, 1]) * 1e-3
    if case["tau"]:
        start, first = points[-1]
        final = case["envelope"][0][1] * 10 ** (-0.5 / 20)
        decay = final + (first - final) * np.exp(-(nanoseconds - start) / case["tau"])
        amplitude = np.where(nanoseconds > start, decay * 1e-3, amplitude)
    rfout = amplitude * np.cos(2 * math.pi * glitch.TONE_HZ * time)

    vgh = np.full_like(time, 0.91)
    if case["vgh"]:
        points = np.array(case["vgh"])
        vgh = np.interp(nanoseconds, points[:, 0], points[:, 1])

    phase = np.mod(nanoseconds - 5, 10)
    clk = np.where(phase < 5, VDD, 0.0)
    ready = np.full_like(time, VDD)

    bits = np.zeros((len(time), glitch.BIT_COUNT))
    for start, code in case["code"]:
        ramp = np.clip((nanoseconds - start) / 0.05, 0, 1) if start > 0 else 1.0
        for bit in range(glitch.BIT_COUNT):
            level = VDD if int(code) >> bit & 1 else 0.0
            bits[:, bit] = bits[:, bit] + (level - bits[:, bit]) * ramp
    columns = [time, rfout, vgh, clk, ready] + [bits[:, bit] for bit in reversed(range(6))]
    np.savetxt(path, np.column_stack(columns), fmt="%.9g", header=HEADER, comments="")
    return path


CASE_NAMES = ["clean_step", "overshoot", "hole", "one_clock", "slow_step", "unsettled"]


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CASE_NAMES)
def test_case_figures(name, tmp_path):
    case = read_case(CASES / f"{name}.txt")
    path = render(case, tmp_path / "glitch.txt")
    result = glitch.figures(glitch.measure(path))
    for figure, (value, tolerance) in case["expect"].items():
        assert result[figure] == pytest.approx(value, abs=tolerance), figure


def test_unsettled_change_prints_no_settling(tmp_path):
    path = render(read_case(CASES / "unsettled.txt"), tmp_path / "glitch.txt")
    result = glitch.figures(glitch.measure(path))
    assert "settle_ns" not in result
    assert "glitch_db" in result


def test_one_clock_change_keeps_its_codes(tmp_path):
    path = render(read_case(CASES / "one_clock.txt"), tmp_path / "glitch.txt")
    report = glitch.measure(path)
    assert [change["codes"] for change in report] == [[0, 31], [31, 0, 32]]
    assert report[1]["edge"] == pytest.approx(85e-9, abs=STEP_S)


def test_envelope_of_a_steady_tone():
    time = np.arange(0, 20e-9, STEP_S)
    centre, amplitude = glitch.envelope(time, 0.01 * np.cos(2 * math.pi * glitch.TONE_HZ * time + 0.3))
    assert np.max(np.abs(20 * np.log10(amplitude / 0.01))) < 0.005


# ----------------------------------------------------------------------------
# bad files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "not found"),
    ("short.txt", "too short"),
    ("no_column.txt", "no column att0"),
    ("garbled.txt", "not a number"),
])
def test_bad_file(name, message):
    with pytest.raises(GlitchError, match=message):
        glitch.measure(CASES / name)


def test_command_prints_nothing_for_a_bad_file():
    run = subprocess.run([sys.executable, "-m", "ocatten.glitch", str(CASES / "garbled.txt")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_command_prints_the_figures(tmp_path):
    path = render(read_case(CASES / "overshoot.txt"), tmp_path / "glitch.txt")
    run = subprocess.run([sys.executable, "-m", "ocatten.glitch", str(path)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["glitch_db", "settle_ns", "vgh_droop_mv"]
    assert (tmp_path / "glitch_changes.txt").exists()
