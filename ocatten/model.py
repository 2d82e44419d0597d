# ----------------------------------------------------------------------------
# model.py  channel model fit against the transistors
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq, least_squares

from . import measure
from .measure import MeasureError

TOP_CELL = Path("cells/ocatten.sp")
OSDI = Path("build/model/ocatten.osdi")
PARAMETER_FILE = "ocatten_model.lib"

# grid of the states runs, 0.2 GHz apart so that 2.4 GHz is a point
GRID_LOW_HZ = 1e9
GRID_HIGH_HZ = 4e9
GRID_POINTS = 16
TONE_HZ = 2.4e9

# power sweep, the first level is the small-signal reference
POWER_DBM = (-30, -8, -6, -4, -2, 0)
POWER_SETTLE_NS = 7.5
POWER_WINDOW_NS = 5.0

START_STOP_NS = 1150.0

# normalised frequency of every filter coefficient, s / (2 pi 1 GHz)
NORM_HZ = 1e9

# weight of phase against amplitude in the fits, 1 deg counts as 0.1 dB
DEG_PER_DB = 10.0
# the reference phase cancels from every figure, so its fit leans on gain
REFERENCE_DEG_PER_DB = 100.0

REFERENCE_STARTS = 16
SECTION_STARTS = 4
SEED = 1

# pole limits: quality factor at most 2, poles between 0.1 and 50 GHz
MIN_DAMPING = 0.25
MAX_DAMPING = 50.0
MIN_POLE_SCALE = 0.02
MAX_POLE_SCALE = 10.0
MIN_SHELF = 0.01
MAX_SHELF = 100.0

COMPRESSION_DB = 1.0

REFERENCE_NAMES = ("g_ref", "hp_tau", "lp_b1", "lp_a1", "lp_a2", "ap_tau")
SECTION_NAMES = ("b0", "b1", "b2", "a1", "a2", "z", "p")

ERROR_PATTERN = re.compile(r"error|timestep too small|aborted|failed|"
                           r"cannot|not found|no such", re.IGNORECASE)

# The kit's operating point often fails gmin stepping and then converges by
# source stepping, so that note alone is not an error. When source stepping
# fails too, ngspice finds the point by a transient, which serves here because
# the .sp decks hold no latch; the run must then report that transient's
# success before anything else.
RECOVERED_PATTERN = re.compile(r"gmin stepping failed", re.IGNORECASE)
FALLBACK_PATTERN = re.compile(r"source stepping failed", re.IGNORECASE)
FALLBACK_DONE = "Transient op finished successfully"


# ----------------------------------------------------------------------------
# responses
# ----------------------------------------------------------------------------

def normalised(frequency):
    return 1j * np.asarray(frequency, dtype=float) / NORM_HZ


def section_response(coefficients, frequency):
    b0, b1, b2, a1, a2, zero, pole = coefficients
    s = normalised(frequency)
    return (b0 + b1 * s + b2 * s * s) / (1 + a1 * s + a2 * s * s) \
        * (1 + zero * s) / (1 + pole * s)


def reference_response(coefficients, frequency):
    gain, hp_tau, lp_b1, lp_a1, lp_a2, ap_tau = coefficients
    s = normalised(frequency)
    high_pass = hp_tau * s / (1 + hp_tau * s)
    low_pass = (1 + lp_b1 * s) / (1 + lp_a1 * s + lp_a2 * s * s)
    all_pass = (1 - ap_tau * s) / (1 + ap_tau * s)
    return gain * high_pass * low_pass * all_pass


def bit_matrix():
    return np.array([[(code >> bit) & 1 for bit in range(measure.BIT_COUNT)]
                     for code in range(measure.STATE_COUNT)], dtype=float)


def code_response(sections, frequency):
    """Every code's response relative to the reference state, (64, n)."""
    logs = np.array([np.log(section_response(sections[bit], frequency))
                     for bit in range(measure.BIT_COUNT)])
    return np.exp(bit_matrix() @ logs)


# ----------------------------------------------------------------------------
# fitting
# ----------------------------------------------------------------------------

def _log_error(response, target, deg_per_db):
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.log(response) - target
    if not np.all(np.isfinite(error)):
        return np.full(2 * len(target), 1e3)
    phase = np.angle(np.exp(1j * error.imag))
    return np.concatenate([error.real * 20 / math.log(10),
                           np.degrees(phase) / deg_per_db])


def _poles(scale, damping):
    return 2 * damping * scale, scale * scale


def bit_weights(ratio):
    """Complex log weight of each bit at each frequency, (6, n).

    ratio holds every state against the reference, (64, n). The weights are
    the least-squares split of all 64 logs into six bits. Phases are first
    unwrapped against the sum of the single-bit phases, because a code's
    phase may pass 180 deg when the bits add up."""
    ratio = np.asarray(ratio)
    if ratio.shape[0] != measure.STATE_COUNT:
        raise MeasureError(f"{ratio.shape[0]} states given, "
                           f"{measure.STATE_COUNT} needed")
    if np.any(ratio == 0) or not np.all(np.isfinite(ratio)):
        raise MeasureError("a state's response is zero or not finite")
    bits = bit_matrix()
    single = np.angle(ratio[[2 ** bit for bit in range(measure.BIT_COUNT)]])
    guess = bits @ single
    phase = np.angle(ratio)
    phase = phase + 2 * np.pi * np.round((guess - phase) / (2 * np.pi))
    logs = np.log(np.abs(ratio)) + 1j * phase
    weights, *_ = np.linalg.lstsq(bits, logs, rcond=None)
    return weights


def fit_section(frequency, weight):
    """Biquad and shelf of one bit against its complex log weight.

    A biquad alone left the 16 dB bit 0.34 deg off at 4 GHz, which moved
    the model's RMS phase by 0.3 deg, so a first-order shelf follows it."""
    gain = float(np.exp(np.mean(weight.real)))
    rng = np.random.default_rng(SEED)

    def unpack(p):
        a1, a2 = _poles(p[3], p[4])
        return (p[0], p[1], p[2], a1, a2, p[5], p[6])

    def residual(p):
        return _log_error(section_response(unpack(p), frequency), weight, DEG_PER_DB)

    low = [-np.inf, -np.inf, -np.inf, MIN_POLE_SCALE, MIN_DAMPING,
           -MAX_SHELF, MIN_SHELF]
    high = [np.inf, np.inf, np.inf, MAX_POLE_SCALE, MAX_DAMPING,
            MAX_SHELF, MAX_SHELF]
    best = None
    for start in range(SECTION_STARTS):
        if start == 0:
            scale, damping, zero, pole = 0.3, 0.7, 0.1, 0.1
        else:
            scale = 10 ** rng.uniform(np.log10(MIN_POLE_SCALE), 0.5)
            damping = 10 ** rng.uniform(np.log10(MIN_DAMPING), 1)
            zero = rng.choice([-1, 1]) * 10 ** rng.uniform(-2, 1)
            pole = 10 ** rng.uniform(np.log10(MIN_SHELF), 1)
        a1, a2 = _poles(scale, damping)
        guess = [gain, gain * a1, gain * a2, scale, damping, zero, pole]
        result = least_squares(residual, guess, bounds=(low, high))
        if best is None or result.cost < best.cost:
            best = result
    return tuple(float(value) for value in unpack(best.x))


def fit_reference(frequency, s21):
    """Gain, coupling high-pass, low-pass with one zero and all-pass."""
    s21 = np.asarray(s21)
    if np.any(s21 == 0) or not np.all(np.isfinite(s21)):
        raise MeasureError("reference response is zero or not finite")
    target = np.log(np.abs(s21)) + 1j * np.unwrap(np.angle(s21))
    middle = float(np.exp(np.mean(target.real)))
    rng = np.random.default_rng(SEED)

    def unpack(p):
        a1, a2 = _poles(p[4], p[5])
        return (p[0], p[1], p[2], a1, a2, p[3])

    def residual(p):
        return _log_error(reference_response(unpack(p), frequency), target,
                          REFERENCE_DEG_PER_DB)

    low = [-np.inf, 1e-2, -1e2, 0.0, MIN_POLE_SCALE, MIN_DAMPING]
    high = [np.inf, 1e3, 1e2, 1e2, MAX_POLE_SCALE, MAX_DAMPING]
    best = None
    for start in range(REFERENCE_STARTS):
        sign = 1.0 if start % 2 == 0 else -1.0
        guess = [sign * middle,
                 10 ** rng.uniform(-1, 2),
                 10 ** rng.uniform(-2, 0),
                 10 ** rng.uniform(-2, 0),
                 10 ** rng.uniform(np.log10(MIN_POLE_SCALE), 0.5),
                 10 ** rng.uniform(np.log10(MIN_DAMPING), 1)]
        result = least_squares(residual, guess, bounds=(low, high))
        if best is None or result.cost < best.cost:
            best = result
    return tuple(float(value) for value in unpack(best.x))


def tanh_fundamental(drive):
    """Fundamental amplitude of tanh(drive sin t), for a unit Vsat."""
    value, _ = quad(lambda t: math.tanh(drive * math.sin(t)) * math.sin(t),
                    0.0, math.pi, epsabs=1e-12, epsrel=1e-10)
    return 2.0 / math.pi * value


def compression_drive(compression_db=COMPRESSION_DB):
    """Drive over Vsat at which tanh compresses by compression_db."""
    target = 10 ** (-compression_db / 20)
    return brentq(lambda x: tanh_fundamental(x) / x - target, 1e-3, 20.0,
                  xtol=1e-12)


def saturation_voltage(gain_db, p1db_dbm):
    """Vsat of the output tanh that puts the model's P1dB at p1db_dbm.

    gain_db is the small-signal transducer gain. The input is matched, so
    the voltage at rfin is the available power's voltage into 50 Ohm."""
    input_amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (p1db_dbm / 10))
    linear_output = 10 ** (gain_db / 20) * input_amplitude
    return linear_output / compression_drive()


def wake_time_constant(start_ns):
    """RC constant that reaches 90 % in start_ns."""
    if not start_ns > 0:
        raise MeasureError(f"bias start of {start_ns} ns cannot set a time constant")
    return start_ns * 1e-9 / math.log(1 / (1 - measure.START_FRACTION))


# ----------------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------------

def parameter_names():
    names = list(REFERENCE_NAMES)
    for bit in range(measure.BIT_COUNT):
        names += [f"bit{bit}_{name}" for name in SECTION_NAMES]
    return names + ["vsat", "tau_wake"]


def pack_parameters(reference, sections, vsat, tau_wake):
    values = list(reference)
    for bit in range(measure.BIT_COUNT):
        values += list(sections[bit])
    values += [vsat, tau_wake]
    return dict(zip(parameter_names(), values))


def write_parameters(path, parameters, caption):
    lines = [f"* {caption}",
             ".model ocatten_fit ocatten"]
    lines += [f"+ {name:<10} = {parameters[name]:.10e}" for name in parameter_names()]
    lines += ["",
              ".subckt ocatten rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd vss",
              "nchannel rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd vss ocatten_fit",
              ".ends ocatten"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    text = measure.read_text(path)
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            parameters[match.group(1)] = measure._number(match.group(2), path, number)
    missing = [name for name in parameter_names() if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: parameter {missing[0]} missing")
    return parameters


def unpack_parameters(parameters):
    reference = tuple(parameters[name] for name in REFERENCE_NAMES)
    sections = [tuple(parameters[f"bit{bit}_{name}"] for name in SECTION_NAMES)
                for bit in range(measure.BIT_COUNT)]
    return reference, sections


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def subcircuit_names(text):
    return {match.group(1).lower() for match in
            re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def channel_top(top_cell, netlist):
    """The channel's top cell with its includes of supplied cells dropped.

    The netlist already holds the listed blocks (the drawn core among them),
    so including their own files again would give two definitions each."""
    top_cell = Path(top_cell).resolve()
    supplied = subcircuit_names(measure.read_text(netlist))
    lines = []
    for line in measure.read_text(top_cell).splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        included = (top_cell.parent / match.group(1).strip("\"'")).resolve()
        if included.stem.lower() in supplied:
            lines.append(f"* {included.name} from the netlist")
        elif included.is_file():
            lines.append(f".include {included}")
        else:
            raise MeasureError(f"{top_cell}: included {included} not found")
    if "ocatten" not in subcircuit_names("\n".join(lines)):
        raise MeasureError(f"{top_cell}: no subcircuit ocatten")
    return "\n".join(lines) + "\n"


def _channel_sources():
    lines = ["vdd      vdd     0   {vdd}",
             "ven      enable  0   {vdd}",
             "ren      enable  bias_en 100"]
    for bit in reversed(range(measure.BIT_COUNT)):
        lines.append(f"vatt{bit}    code{bit}   0   0")
    for bit in reversed(range(measure.BIT_COUNT)):
        lines.append(f"ratt{bit}    code{bit}   att{bit} 100")
    lines.append("xdut     rfin rfout att5 att4 att3 att2 att1 att0 bias_en vdd 0 ocatten")
    return lines


def _model_lines(parameter_file, vdd):
    return [f".param vdd={vdd}", f".include {Path(parameter_file).resolve()}"]


def _circuit_lines(header, netlist, channel):
    return [f".include {header}", f".include {netlist}", f".include {channel}"]


def states_deck(title, circuit, points, osdi=None):
    lines = [title, *circuit, "", *_channel_sources(), "",
             "vin      rfin   0   dc 0 ac 1 portnum 1 z0 50",
             "vout     rfout  0   dc 0 ac 0 portnum 2 z0 50", "",
             ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "op", "let supply = v(vdd)", "setplot const",
              "let high = op1.supply", "let code = 0", "while code < 64",
              "  let rest = code"]
    for bit in range(measure.BIT_COUNT):
        if bit:
            lines.append("  let rest = floor(rest / 2)")
        lines += ["  let level = high * (rest - 2 * floor(rest / 2))",
                  f"  alter vatt{bit} dc = $&level"]
    lines += [f"  sp lin {points} {GRID_LOW_HZ:g} {GRID_HIGH_HZ:g}",
              "  let Rbase = 50",
              "  if code < 10", "    wrs2p state_0{$&code}.s2p",
              "  else", "    wrs2p state_{$&code}.s2p", "  end",
              "  destroy", "  let code = code + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_deck(title, circuit, osdi=None):
    stop_ns = POWER_SETTLE_NS + POWER_WINDOW_NS
    lines = [title, *circuit, ".param emf=0.02", "",
             "vdd      vdd     0   {vdd}",
             "ven      enable  0   {vdd}",
             "ren      enable  bias_en 100",
             "vatt     code    0   0",
             "ratt     code    att 100",
             "xdut     rfin rfout att att att att att att bias_en vdd 0 ocatten", "",
             f"vsrc     source  0   dc 0 sin(0 {{emf}} {TONE_HZ:g})",
             "rsrc     source  rfin 50",
             "rload    rfout   0   50", "",
             f"bcos     qcos    0   v=v(rfout)*cos(2*3.14159265*{TONE_HZ:g}*time)",
             f"bsin     qsin    0   v=v(rfout)*sin(2*3.14159265*{TONE_HZ:g}*time)", "",
             ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "setplot const",
              'echo "pin_dbm pout_dbm" > power.txt']
    for level in POWER_DBM:
        emf = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        lines += [f"alterparam emf = {emf:.9g}", "reset",
                  f"tran 20p {stop_ns:g}n 0 20p",
                  f"meas tran in_phase integ v(qcos) from={POWER_SETTLE_NS:g}n to={stop_ns:g}n",
                  f"meas tran quadrature integ v(qsin) from={POWER_SETTLE_NS:g}n to={stop_ns:g}n",
                  f"let amplitude = 2 / {POWER_WINDOW_NS:g}n * sqrt(in_phase^2 + quadrature^2)",
                  "let pout = 10 * log10(amplitude^2 / 2 / 50 / 1e-3)",
                  f'echo "{level} $&pout" >> power.txt', "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(title, header, netlist):
    lines = [title, f".include {header}", f".include {netlist}", "",
             "vdd      vdd       0   pwl(0 0 1n 0 2n {vdd})",
             "vdrv     vdd_drv   0   pwl(0 0 1n 0 2n {vdd})",
             "ven      enable    0   pwl(0 0 100n 0 100.1n {vdd})",
             "ren      enable    bias_en  100",
             "xbias    bias_en   vbp  vdd  0  bias",
             "xdriver  in_port   out_port  vbp  vdd_drv  0  drv_amp",
             "rin      in_port   0   50",
             "rout     out_port  0   50", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(bias_en) v(vdd) vdrv#branch",
             f"tran 0.05n {START_STOP_NS:g}n 0 0.1n uic",
             "let idrv = -i(vdrv)",
             "let half = 0.5*vecmax(v(vdd))",
             "meas tran t_en when v(bias_en)=half rise=1",
             "let enable_ns = t_en*1e9",
             'echo "enable_ns $&enable_ns" > startup.facts',
             "wrdata startup.txt idrv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def run_ngspice(folder, name, text, kit=True):
    """Write and run one deck in folder; any sign of an error fails it.

    A deck of the model alone skips the user's spiceinit, which loads the
    kit's OSDI models from $PDK and fails where $PDK names another kit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    command = ["ngspice", "-b", deck.name] if kit else ["ngspice", "-n", "-b", deck.name]
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"{deck}: ngspice exited with status {status} (see {log})")
    fallbacks = check_log(output, f"{deck}", f"{log}")
    if fallbacks:
        print(f"model bench: {deck.name} found {fallbacks} operating points by "
              "ngspice's transient fallback", file=sys.stderr)
    return log


def check_log(output, deck, log):
    """Fail on any sign of an error; return how many operating points came
    from the transient fallback."""
    fallbacks = 0
    awaiting = None
    for line in output.splitlines():
        if awaiting and FALLBACK_DONE in line:
            awaiting = None
            fallbacks += 1
        elif awaiting and ERROR_PATTERN.search(line):
            raise MeasureError(f"{deck}: ngspice reported '{awaiting}' and then "
                               f"'{line.strip()}' (see {log})")
        elif not awaiting and FALLBACK_PATTERN.search(line):
            awaiting = line.strip()
        elif not awaiting and ERROR_PATTERN.search(line) and not RECOVERED_PATTERN.search(line):
            raise MeasureError(f"{deck}: ngspice reported '{line.strip()}' (see {log})")
    if awaiting:
        raise MeasureError(f"{deck}: ngspice reported '{awaiting}' and no transient operating point "
                           f"followed (see {log})")
    return fallbacks


def state_errors(frequency, s21, label):
    """RMS amplitude and phase errors of the 63 states, worst frequency.

    The model's ports are exactly 50 Ohm, so its S11 is zero and
    measure_states, which also takes the return losses, cannot read it."""
    codes = np.arange(1, measure.STATE_COUNT)
    if np.any(s21[0] == 0):
        raise MeasureError(f"{label}: S21 of the reference state is zero")
    grid, ratio = measure.band_curve(frequency, (s21[1:] / s21[:1]).T, label)
    amplitude = -measure.db(ratio) - measure.LSB_DB * codes
    phase = np.degrees(np.angle(ratio))
    return measure._finite({
        "rms_amp_db":    float(np.sqrt(np.mean(amplitude ** 2, axis=1)).max()),
        "rms_phase_deg": float(np.sqrt(np.mean(phase ** 2, axis=1)).max()),
        "gain_tone_db":  measure.interpolate_at(frequency, measure.db(s21[0]),
                                                TONE_HZ, label),
    }, label)


def states_figures(folder, check=False):
    """State errors of a run folder, checked against measure_states if asked."""
    frequency, s21 = read_states(folder)
    figures = state_errors(frequency, s21, folder)
    if check:
        states = measure.measure_states(folder)
        for name in ("rms_amp_db", "rms_phase_deg"):
            if not math.isclose(figures[name], states[name], rel_tol=1e-9, abs_tol=1e-12):
                raise MeasureError(f"{folder}: {name} {figures[name]:.6g} differs from "
                                   f"the states bench's {states[name]:.6g}")
    return figures, frequency, s21


def read_states(folder):
    frequency = None
    s21 = []
    for code in range(measure.STATE_COUNT):
        path = Path(folder, f"state_{code:02d}.s2p")
        grid, s = measure.read_touchstone(path)
        if frequency is None:
            frequency = grid
        elif not np.array_equal(grid, frequency):
            raise MeasureError(f"{path}: another frequency grid")
        s21.append(s[:, 1, 0])
    return frequency, np.array(s21)


def fit(frequency, s21, power_path, startup_path, startup_facts):
    """Every model parameter from the transistor runs."""
    if len(frequency) < 3:
        raise MeasureError("a fit needs at least three frequencies")

    # compression
    power = measure.read_plain(power_path, ["pin_dbm", "pout_dbm"])
    if len(power) != len(POWER_DBM) or not np.allclose(power[:, 0], POWER_DBM):
        raise MeasureError(f"{power_path}: levels are not {POWER_DBM}")
    p1db = measure.measure_p1db(power_path)["p1db_dbm"]
    small_signal_db = float(power[0, 1] - power[0, 0])
    vsat = saturation_voltage(small_signal_db, p1db)

    # wake-up
    start = measure.measure_startup(startup_path, startup_facts)
    if "start_ns" not in start:
        raise MeasureError(f"{startup_path}: the driver current stays at "
                           f"{start['final_ma']:.3g} mA, so the bias never started")
    tau_wake = wake_time_constant(start["start_ns"])

    # small-signal sections
    reference = fit_reference(frequency, s21[0])
    weights = bit_weights(s21 / s21[0])
    sections = [fit_section(frequency, weights[bit])
                for bit in range(measure.BIT_COUNT)]
    facts = {"p1db_dbm": p1db, "start_ns": start["start_ns"]}
    return pack_parameters(reference, sections, vsat, tau_wake), facts


# ----------------------------------------------------------------------------
# commands
# ----------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (run through signoff)")
    return value


def _osdi():
    osdi = (Path.cwd() / OSDI).resolve()
    if not osdi.is_file():
        raise MeasureError(f"{osdi}: compiled model missing (make build)")
    return osdi


def bench():
    folder = Path(_environment("SIGNOFF_DIR"))
    header = Path(_environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(_environment("SIGNOFF_NETLIST")).resolve()
    corner = _environment("SIGNOFF_CORNER")
    vdd = float(_environment("SIGNOFF_VDD"))
    temp = _environment("SIGNOFF_TEMP")
    osdi = _osdi()

    # Outputs of an earlier run in the same folder are removed first, so a
    # deck that stops early can never leave old state files to be read.
    transistor = folder / "transistor"
    model = folder / "model"
    for old in (transistor, model):
        shutil.rmtree(old, ignore_errors=True)

    # transistor runs
    transistor.mkdir(parents=True)
    channel = transistor / "channel.sp"
    channel.write_text(channel_top(TOP_CELL, netlist))
    circuit = _circuit_lines(header, netlist, channel)
    run_ngspice(transistor, "states",
                states_deck("model fit: all 64 states", circuit, GRID_POINTS))
    run_ngspice(transistor, "power",
                power_deck("model fit: reference state in power", circuit))
    run_ngspice(transistor, "startup",
                startup_deck("model fit: bias start", header, netlist))
    measured, frequency, s21 = states_figures(transistor, check=True)

    # fit
    parameters, facts = fit(frequency, s21, transistor / "power.txt",
                            transistor / "startup.txt", transistor / "startup.facts")
    parameter_file = folder / PARAMETER_FILE
    write_parameters(parameter_file, parameters,
                     f"ocatten model fitted at {corner}, {vdd:g} V, {temp} C")

    # model runs
    circuit = _model_lines(parameter_file, vdd)
    run_ngspice(model, "states",
                states_deck("model: all 64 states", circuit, GRID_POINTS, osdi), kit=False)
    run_ngspice(model, "power",
                power_deck("model: reference state in power", circuit, osdi), kit=False)
    figures, _, _ = states_figures(model)
    p1db = measure.measure_p1db(model / "power.txt")["p1db_dbm"]

    return measure._finite({
        "gain_err_db":              abs(figures["gain_tone_db"] - measured["gain_tone_db"]),
        "rms_amp_db":               figures["rms_amp_db"],
        "rms_phase_deg":            figures["rms_phase_deg"],
        "gain_2g4_db":              figures["gain_tone_db"],
        "p1db_dbm":                 p1db,
        "transistor_rms_amp_db":    measured["rms_amp_db"],
        "transistor_rms_phase_deg": measured["rms_phase_deg"],
        "transistor_gain_2g4_db":   measured["gain_tone_db"],
        "transistor_p1db_dbm":      facts["p1db_dbm"],
        "transistor_start_ns":      facts["start_ns"],
        "vsat_v":                   parameters["vsat"],
        "tau_wake_ns":              parameters["tau_wake"] * 1e9,
    }, folder)


def sweep(parameter_file, folder, points):
    """The model alone over all 64 states on a fine grid."""
    osdi = _osdi()
    read_parameters(parameter_file)
    vdd = _parameter_supply(parameter_file)
    for old in [*Path(folder).glob("state_*.s2p"), Path(folder, "figures.txt")]:
        old.unlink(missing_ok=True)
    run_ngspice(folder, "states",
                states_deck("model: all 64 states, fine grid",
                            _model_lines(parameter_file, vdd), points, osdi), kit=False)
    figures, frequency, s21 = states_figures(folder)
    gain_db = measure.db(s21[0])
    result = measure._finite({
        "rms_amp_db":    figures["rms_amp_db"],
        "rms_phase_deg": figures["rms_phase_deg"],
        "gain_min_db":   float(gain_db.min()),
        "gain_max_db":   float(gain_db.max()),
        "gain_2g4_db":   figures["gain_tone_db"],
    }, folder)
    Path(folder, "figures.txt").write_text(
        "".join(measure.format_figure(name, value) + "\n" for name, value in result.items()))
    return result


def _parameter_supply(parameter_file):
    caption = measure.read_text(parameter_file).splitlines()[0]
    match = re.search(r",\s*(\S+) V,", caption)
    if not match:
        raise MeasureError(f"{parameter_file}: no supply in the caption line")
    return measure._number(match.group(1), parameter_file, 1)


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def plot_grid(folder, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, s21 = read_states(folder)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    for code in range(measure.STATE_COUNT):
        axis.plot(frequency / 1e9, measure.db(s21[code]), color="tab:blue", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    return 0


def read_figures(path):
    figures = {}
    for number, line in enumerate(measure.read_text(path).splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not 'name = number'")
        figures[match.group(1)] = measure._number(match.group(2), path, number)
    return figures


TABLE_COLUMNS = ("gain_2g4_db", "gain_min_db", "gain_max_db", "rms_amp_db", "rms_phase_deg")


def table(points, label):
    """Aligned table of the sweep figures of each LABEL=FOLDER point."""
    lines = [f"{label:<12}" + "".join(f"{name:>15}" for name in TABLE_COLUMNS)]
    status = 0
    for name, folder in points:
        try:
            figures = read_figures(Path(folder, "figures.txt"))
            values = "".join(f"{figures[column]:>15.4f}" for column in TABLE_COLUMNS)
        except (MeasureError, KeyError) as error:
            values = f"   no figures ({error})"
            status = 1
        lines.append(f"{name:<12}{values}")
    print("\n".join(lines))
    return status


def plot_temperature(points, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = sorted((float(temp), read_figures(Path(folder, "figures.txt")))
                  for temp, folder in points)
    temps = [temp for temp, _ in rows]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    axes[0].plot(temps, [row["gain_2g4_db"] for _, row in rows], "o-")
    axes[0].set_ylabel("reference gain at 2.4 GHz (dB)")
    axes[1].plot(temps, [row["rms_amp_db"] for _, row in rows], "o-", label="amplitude (dB)")
    axes[1].plot(temps, [row["rms_phase_deg"] / 10 for _, row in rows], "s-",
                 label="phase (deg / 10)")
    axes[1].set_ylabel("RMS error over 63 states")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ocatten.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit at the signoff corner and compare")
    command = commands.add_parser("sweep", help="the fitted model on a fine grid")
    command.add_argument("parameters")
    command.add_argument("folder")
    command.add_argument("--points", type=int, default=301)
    command = commands.add_parser("plot-grid", help="gain of all 64 states")
    command.add_argument("folder")
    command.add_argument("target")
    command.add_argument("--title", default="ocatten model, all 64 states")
    command = commands.add_parser("table", help="sweep figures side by side")
    command.add_argument("label")
    command.add_argument("points", nargs="+", metavar="NAME=FOLDER")
    command = commands.add_parser("plot-temp", help="figures against temperature")
    command.add_argument("target")
    command.add_argument("points", nargs="+", metavar="TEMP=FOLDER")
    command.add_argument("--title", default="ocatten model against temperature")
    args = parser.parse_args(argv)

    # compute every figure before the first is printed
    warnings.simplefilter("ignore")
    try:
        if args.command == "bench":
            figures = bench()
        elif args.command == "sweep":
            figures = sweep(args.parameters, args.folder, args.points)
        elif args.command == "plot-grid":
            return plot_grid(args.folder, args.target, args.title)
        else:
            points = [point.split("=", 1) for point in args.points]
            if any(len(point) != 2 for point in points):
                parser.error("points are NAME=FOLDER")
            if args.command == "table":
                return table(points, args.label)
            return plot_temperature(points, args.target, args.title)
    except MeasureError as error:
        print(f"model {args.command}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model {args.command}: failed with {type(error).__name__}: {error}",
              file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
