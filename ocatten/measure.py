# ----------------------------------------------------------------------------
# measure.py  figures from bench data files
# ----------------------------------------------------------------------------

import math
import re
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

BAND_LOW_HZ = 1e9
BAND_HIGH_HZ = 4e9
FLATNESS_HZ = {"gain_1g_db": 1e9, "gain_2g4_db": 2.4e9, "gain_4g_db": 4e9}
EDGE_TOLERANCE = 1e-6

STATE_COUNT = 64
LSB_DB = 0.5
BIT_COUNT = 6

GAIN_MATCH_DB = 0.5
SETTLE_BAND_DB = 0.5
FINAL_SPAN_NS = 50.0
MIN_POINTS_PER_PERIOD = 6

START_FINAL_DELAY_NS = 1000.0
START_MIN_CURRENT_A = 1e-3
START_FRACTION = 0.9

COMPRESSION_DB = 1.0

RMS_AMPLITUDE_LIMIT_DB = 0.5
RMS_PHASE_LIMIT_DEG = 5.0
SOURCE_PHASES_DEG = np.arange(0.0, 360.0, 45.0)
SOURCE_REFLECTION = 0.2
SOURCE_BISECTIONS = 20

MUTE_DROP_DB = 20.0

TOUCHSTONE_OPTION = ["#", "HZ", "S", "RI", "R"]
TOUCHSTONE_COLUMNS = 9


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    return text


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: value '{token}' is not finite")
    return value


def read_touchstone(path):
    """Return (frequency in Hz, S of shape (n, 2, 2)) from a wrs2p file."""
    path = Path(path)
    text = read_text(path)

    # own pass over the file, because skrf accepts some garbage silently
    option_seen = False
    rows = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            tokens = line.upper().split()
            if option_seen:
                raise MeasureError(f"{path}:{line_number}: second option line")
            if rows:
                raise MeasureError(f"{path}:{line_number}: option line after data")
            if (len(tokens) != 6 or tokens[:5] != TOUCHSTONE_OPTION
                    or _number(tokens[5], path, line_number) != 50.0):
                raise MeasureError(f"{path}:{line_number}: option line '{line}' "
                                   "is not '# Hz S RI R 50'")
            option_seen = True
            continue
        if not option_seen:
            raise MeasureError(f"{path}:{line_number}: data before the option line")
        tokens = line.split()
        if len(tokens) != TOUCHSTONE_COLUMNS:
            raise MeasureError(f"{path}:{line_number}: {len(tokens)} columns, "
                               f"a 2-port row needs {TOUCHSTONE_COLUMNS}")
        rows.append([_number(token, path, line_number) for token in tokens])

    if not option_seen:
        raise MeasureError(f"{path}: no option line")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequencies are not strictly increasing")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it ({error})") from None

    # cross-check both readings
    pairs = table[:, 1::2] + 1j * table[:, 2::2]
    expected = np.stack([pairs[:, 0], pairs[:, 2], pairs[:, 1], pairs[:, 3]],
                        axis=1).reshape(-1, 2, 2)
    if (network.s.shape != expected.shape
            or not np.allclose(network.f, table[:, 0], rtol=1e-12, atol=0)
            or not np.allclose(network.s, expected, rtol=1e-9, atol=1e-15)):
        raise MeasureError(f"{path}: scikit-rf reading disagrees with the file")
    return np.array(network.f, dtype=float), np.array(network.s, dtype=complex)


def _read_rows(path, columns):
    text = read_text(path)
    lines = [(number, line.split()) for number, line
             in enumerate(text.splitlines(), start=1) if line.strip()]
    header_number, header = lines[0]
    if len(header) != columns:
        raise MeasureError(f"{path}:{header_number}: header has {len(header)} "
                           f"names, expected {columns}")
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, "
                               f"expected {columns}")
        rows.append([_number(token, path, number) for token in tokens])
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return header, np.array(rows)


def read_wrdata(path, columns):
    """Return the table of an ngspice wrdata file, columns taken by position."""
    _, table = _read_rows(path, columns)
    if len(table) < 2:
        raise MeasureError(f"{path}: only one data row")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: scale column goes backwards "
                           "(more than one run in the file?)")
    return table


def read_plain(path, names):
    """Return the rows of an echoed table whose header must be exactly names."""
    header, table = _read_rows(path, len(names))
    if header != list(names):
        raise MeasureError(f"{path}: header '{' '.join(header)}' is not "
                           f"'{' '.join(names)}'")
    return table


def read_facts(path):
    text = read_text(path)
    facts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2:
            raise MeasureError(f"{path}:{number}: expected 'key value', "
                               f"got '{line.strip()}'")
        key = tokens[0]
        if key in facts:
            raise MeasureError(f"{path}:{number}: key '{key}' given twice")
        facts[key] = _number(tokens[1], path, number)
    return facts


def _fact(facts, key, path):
    if key not in facts:
        raise MeasureError(f"{path}: missing key '{key}'")
    return facts[key]


def _codes(column, path):
    if np.any(column != np.round(column)) or np.any(column < 0) \
            or np.any(column >= STATE_COUNT):
        raise MeasureError(f"{path}: codes must be whole numbers 0 to "
                           f"{STATE_COUNT - 1}")
    codes = column.astype(int)
    unique, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        raise MeasureError(f"{path}: code {unique[counts > 1][0]} listed twice")
    return codes


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

def db(values):
    magnitude = np.abs(values)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude)


def band_curve(frequency, values, label, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Samples of values (frequency on axis 0) in the band, edges interpolated."""
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or \
            frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"{label}: data {frequency[0]:.6g} to "
                           f"{frequency[-1]:.6g} Hz do not cover "
                           f"{low:.6g} to {high:.6g} Hz")
    inside = (frequency > low * (1 + EDGE_TOLERANCE)) & \
        (frequency < high * (1 - EDGE_TOLERANCE))
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.asarray(values)
    flat = values.reshape(len(frequency), -1)
    result = _interpolate_columns(grid, frequency, flat.real)
    if np.iscomplexobj(flat):
        result = result + 1j * _interpolate_columns(grid, frequency, flat.imag)
    return grid, result.reshape((len(grid),) + values.shape[1:])


def _interpolate_columns(grid, frequency, flat):
    return np.stack([np.interp(grid, frequency, column) for column in flat.T],
                    axis=1)


def interpolate_at(frequency, values, target, label):
    if not frequency[0] * (1 - EDGE_TOLERANCE) <= target \
            <= frequency[-1] * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"{label}: {target:.6g} Hz is outside the data "
                           f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    return float(np.interp(target, frequency, values))


def stability_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta)
                                         + np.abs(s12 * s21))


def window_average(time, values, start, stop, label):
    if not start < stop:
        raise MeasureError(f"{label}: window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{label}: window {start:.6g} to {stop:.6g} s is "
                           f"outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def tone_envelope(time, voltage, tone_hz):
    """Centre time and amplitude of every whole RF period of the tone.

    The amplitude comes from a sine fit, because at 20 points per period the
    sampled peak falls up to 1.2 % short and varies from period to period.
    A period with too few samples for the fit gets NaN."""
    period = 1.0 / tone_hz
    start = time[0]
    count = int(math.floor((time[-1] - start) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasureError("data are shorter than one RF period")
    index = np.floor((time - start) / period).astype(int)
    keep = index < count
    time, voltage, index = time[keep], voltage[keep], index[keep]


    # normal equations of v = a cos + b sin + c for every period at once
    phase = 2 * math.pi * tone_hz * (time - start)
    basis = np.stack([np.cos(phase), np.sin(phase), np.ones_like(phase)], axis=1)
    normal = np.zeros((count, 3, 3))
    right = np.zeros((count, 3))
    for row in range(3):
        right[:, row] = np.bincount(index, basis[:, row] * voltage, minlength=count)
        for column in range(3):
            normal[:, row, column] = np.bincount(
                index, basis[:, row] * basis[:, column], minlength=count)

    # sparse periods are solved against the identity and then discarded
    sparse = np.bincount(index, minlength=count) < MIN_POINTS_PER_PERIOD
    normal[sparse] = np.eye(3)
    try:
        solution = np.linalg.solve(normal, right[:, :, None])[:, :, 0]
    except np.linalg.LinAlgError:
        raise MeasureError("sine fit failed in an RF period") from None
    amplitude = np.hypot(solution[:, 0], solution[:, 1])
    amplitude[sparse] = np.nan
    centre = start + (np.arange(count) + 0.5) * period
    return centre, amplitude


def _finite(figures, label):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{label}: figure {name} is not finite ({value})")
    return figures


def _gain_check(gain_db, reference_gain_db, label):
    if abs(gain_db - reference_gain_db) > GAIN_MATCH_DB:
        raise MeasureError(f"{label}: transient gain {gain_db:.3f} dB and "
                           f"reference gain {reference_gain_db:.3f} dB differ by more "
                           f"than {GAIN_MATCH_DB} dB")


# ----------------------------------------------------------------------------
# small-signal kinds
# ----------------------------------------------------------------------------

def measure_amp(path):
    frequency, s = read_touchstone(path)
    mu = stability_mu(s)
    if not np.all(np.isfinite(mu)):
        raise MeasureError(f"{path}: mu cannot be formed (zero denominator)")
    s21_db = db(s[:, 1, 0])
    _, s11_db = band_curve(frequency, db(s[:, 0, 0]), path)
    _, s22_db = band_curve(frequency, db(s[:, 1, 1]), path)
    return _finite({
        "mu_min":     float(mu.min()),
        "s21_4g_db":  interpolate_at(frequency, s21_db, BAND_HIGH_HZ, path),
        "s11_max_db": float(s11_db.max()),
        "s22_max_db": float(s22_db.max()),
    }, path)


def measure_chain(path):
    frequency, s = read_touchstone(path)
    _, s21_db = band_curve(frequency, db(s[:, 1, 0]), path)
    _, s11_db = band_curve(frequency, db(s[:, 0, 0]), path)
    return _finite({
        "il_db":      float(-s21_db.min()),
        "s11_max_db": float(s11_db.max()),
    }, path)


def measure_states(folder, summary_name="states_summary.csv"):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: not a folder")
    paths = [folder / f"state_{code:02d}.s2p" for code in range(STATE_COUNT)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"{folder}: {len(missing)} of {STATE_COUNT} state "
                           f"files missing (first {missing[0]})")

    frequency = None
    states = []
    for path in paths:
        path_frequency, s = read_touchstone(path)
        if frequency is None:
            frequency = path_frequency
        elif len(path_frequency) != len(frequency) or \
                not np.allclose(path_frequency, frequency, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: frequencies differ from {paths[0].name}")
        states.append(s)
    s = np.stack(states, axis=1)

    # errors against the reference state
    s21 = s[:, :, 1, 0]
    if np.any(s21[:, 0] == 0):
        raise MeasureError(f"{paths[0]}: S21 of the reference state is zero")
    grid, rms_amplitude, rms_phase = source_errors(frequency, s, 0.0, folder)

    _, gain_db = band_curve(frequency, db(s21[:, 0]), folder)
    _, s11_db = band_curve(frequency, db(s[:, :, 0, 0]), folder)
    _, s22_db = band_curve(frequency, db(s[:, :, 1, 1]), folder)
    figures = _finite({
        "gain_min_db":   float(gain_db.min()),
        "rms_amp_db":    float(rms_amplitude.max()),
        "rms_phase_deg": float(rms_phase.max()),
        "s11_max_db":    float(s11_db.max()),
        "s22_max_db":    float(s22_db.max()),
    }, folder)

    # source match the channel needs
    amplitude, phase = worst_under_source(frequency, s, SOURCE_REFLECTION, folder)
    figures.update(_finite({
        "src_gamma_max":     source_gamma_max(frequency, s, folder),
        "src_rms_amp_db":    amplitude,
        "src_rms_phase_deg": phase,
    }, folder))

    # reference-state gain across the band, for the datasheet
    for name, target in FLATNESS_HZ.items():
        figures[name] = _finite({name: interpolate_at(frequency, db(s21[:, 0]), target, folder)}, folder)[name]

    summary = folder / summary_name
    lines = ["frequency_hz,rms_amp_db,rms_phase_deg"]
    lines += [f"{f:.6e},{a:.6g},{p:.6g}"
              for f, a, p in zip(grid, rms_amplitude, rms_phase)]
    try:
        summary.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"{summary}: cannot write ({error.strerror})") from None
    return figures


# ----------------------------------------------------------------------------
# source reflection
# ----------------------------------------------------------------------------

def source_errors(frequency, s, gamma, label):
    """RMS amplitude and phase errors over the band from a source of reflection gamma.

    Each state's transducer S21 is S21 (1 - gamma) / (1 - gamma S11) into a
    matched load, and (1 - gamma) cancels against the reference state.
    """
    codes = np.arange(1, STATE_COUNT)
    s21 = s[:, :, 1, 0]
    s11 = s[:, :, 0, 0]
    ratio = s21[:, 1:] / s21[:, :1] * (1 - gamma * s11[:, :1]) / (1 - gamma * s11[:, 1:])
    grid, ratio = band_curve(frequency, ratio, label)
    amplitude_error = -db(ratio) - LSB_DB * codes
    phase_error = np.degrees(np.angle(ratio))
    rms_amplitude = np.sqrt(np.mean(amplitude_error ** 2, axis=1))
    rms_phase = np.sqrt(np.mean(phase_error ** 2, axis=1))
    return grid, rms_amplitude, rms_phase


def worst_under_source(frequency, s, magnitude, label):
    """Worst RMS amplitude and phase over the band and the source phases."""
    amplitude = phase = 0.0
    for angle in SOURCE_PHASES_DEG:
        gamma = magnitude * np.exp(1j * np.radians(angle))
        _, rms_amplitude, rms_phase = source_errors(frequency, s, gamma, label)
        amplitude = max(amplitude, float(rms_amplitude.max()))
        phase = max(phase, float(rms_phase.max()))
    return amplitude, phase


def source_holds(frequency, s, magnitude, label):
    amplitude, phase = worst_under_source(frequency, s, magnitude, label)
    return amplitude <= RMS_AMPLITUDE_LIMIT_DB and phase <= RMS_PHASE_LIMIT_DEG


def source_gamma_max(frequency, s, label):
    """Largest source reflection at which both RMS limits hold, by bisection."""
    if not source_holds(frequency, s, 0.0, label):
        return 0.0
    low, high = 0.0, 1.0
    if source_holds(frequency, s, high, label):
        return high
    for _ in range(SOURCE_BISECTIONS):
        middle = 0.5 * (low + high)
        if source_holds(frequency, s, middle, label):
            low = middle
        else:
            high = middle
    return low


# ----------------------------------------------------------------------------
# code tables
# ----------------------------------------------------------------------------

def measure_codes(path):
    table = read_plain(path, ["code", "gain_db", "phase_deg"])
    codes = _codes(table[:, 0], path)
    missing = sorted(set(range(STATE_COUNT)) - set(codes.tolist()))
    if missing:
        raise MeasureError(f"{path}: {len(missing)} codes missing "
                           f"(first {missing[0]})")
    gain_db = np.empty(STATE_COUNT)
    gain_db[codes] = table[:, 1]
    attenuation = gain_db[0] - gain_db

    bit_error = {k: float(attenuation[2 ** k] - LSB_DB * 2 ** k)
                 for k in range(BIT_COUNT)}
    figures = {
        "min_step_db": float(np.diff(attenuation).min()),
        "bit_err_db":  max(abs(error) for error in bit_error.values()),
    }
    figures.update({f"bit_err_{k}_db": error for k, error in bit_error.items()})
    return _finite(figures, path)


def measure_function(path, facts_path):
    table = read_plain(path, ["code", "amplitude_v"])
    facts = read_facts(facts_path)
    source_emf = _fact(facts, "source_emf_v", facts_path)
    reference_gain_db = _fact(facts, "reference_gain_db", facts_path)
    codes = _codes(table[:, 0], path)
    amplitude = table[:, 1]
    if 0 not in codes:
        raise MeasureError(f"{path}: code 0 is missing")
    if len(codes) < 2:
        raise MeasureError(f"{path}: only code 0 is listed")
    if np.any(amplitude <= 0) or source_emf <= 0:
        raise MeasureError(f"{path}: amplitudes and source_emf_v must be positive")

    reference = amplitude[codes == 0][0]
    tran_gain_db = 20 * math.log10(2 * reference / source_emf)
    _gain_check(tran_gain_db, reference_gain_db, path)
    error = np.abs(20 * np.log10(reference / amplitude) - LSB_DB * codes)
    return _finite({
        "code_err_db":  float(error.max()),
        "tran_gain_db": tran_gain_db,
    }, path)


# ----------------------------------------------------------------------------
# transient kinds
# ----------------------------------------------------------------------------

def _windows(facts, facts_path):
    windows = []
    number = 1
    while f"enable{number}_ns" in facts or f"end{number}_ns" in facts:
        enable = _fact(facts, f"enable{number}_ns", facts_path)
        end = _fact(facts, f"end{number}_ns", facts_path)
        windows.append((enable * 1e-9, end * 1e-9))
        number += 1
    if not windows:
        raise MeasureError(f"{facts_path}: no window (enable1_ns, end1_ns)")
    stray = [key for key in facts
             if re.fullmatch(r"(enable|end)\d+_ns", key)
             and int(re.sub(r"\D", "", key)) > len(windows)]
    if stray:
        raise MeasureError(f"{facts_path}: key '{stray[0]}' follows a gap "
                           "in the window numbers")
    return windows


def settling_time(centre, envelope, enable, end, label):
    """Time from enable until the envelope stays within 0.5 dB of its final value."""
    span = FINAL_SPAN_NS * 1e-9
    if end - enable < span:
        raise MeasureError(f"{label}: window is shorter than {FINAL_SPAN_NS} ns")
    tail = (centre >= end - span) & (centre <= end)
    if not np.any(tail):
        raise MeasureError(f"{label}: no whole RF period in the last "
                           f"{FINAL_SPAN_NS} ns")
    inside = (centre >= enable) & (centre <= end)
    if np.any(np.isnan(envelope[inside])):
        raise MeasureError(f"{label}: fewer than {MIN_POINTS_PER_PERIOD} samples "
                           "in an RF period")
    final = float(envelope[tail].mean())
    if final <= 0:
        raise MeasureError(f"{label}: final amplitude is zero")

    times = centre[inside]
    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(envelope[inside] / final))
    outside = np.flatnonzero(deviation > SETTLE_BAND_DB)
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(times) - 1:
        return times[last] - enable, final

    # crossing between the last outside and the first inside period
    step = deviation[last] - deviation[last + 1]
    fraction = (deviation[last] - SETTLE_BAND_DB) / step if np.isfinite(step) else 1.0
    fraction = min(max(fraction, 0.0), 1.0)
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return crossing - enable, final


def measure_wake(path, facts_path):
    table = read_wrdata(path, 2)
    facts = read_facts(facts_path)
    tone_hz = _fact(facts, "tone_hz", facts_path)
    source_emf = _fact(facts, "source_emf_v", facts_path)
    reference_gain_db = _fact(facts, "reference_gain_db", facts_path)
    windows = _windows(facts, facts_path)
    if tone_hz <= 0 or source_emf <= 0:
        raise MeasureError(f"{facts_path}: tone_hz and source_emf_v must be positive")

    time, voltage = table[:, 0], table[:, 1]
    for number, (enable, end) in enumerate(windows, start=1):
        if enable < time[0] or end > time[-1] or not enable < end:
            raise MeasureError(f"{path}: window {number} ({enable * 1e9:.6g} to "
                               f"{end * 1e9:.6g} ns) is outside the data "
                               f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
    try:
        centre, envelope = tone_envelope(time, voltage, tone_hz)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # The last window must wake from power-down: bias_en falls after the
    # window before it and rises again once the last enable is seen.
    bias_off = _fact(facts, "bias_off_ns", facts_path) * 1e-9
    bias_on = _fact(facts, "bias_on_ns", facts_path) * 1e-9
    earliest = windows[-2][1] if len(windows) > 1 else time[0]
    if not (earliest <= bias_off < bias_on and bias_on > windows[-1][0]):
        raise MeasureError(f"{facts_path}: bias_en last fell at {bias_off * 1e9:.6g} ns and rose "
                           f"at {bias_on * 1e9:.6g} ns, not off after {earliest * 1e9:.6g} ns and "
                           f"back after the last enable at {windows[-1][0] * 1e9:.6g} ns, so the "
                           "last window does not wake from power-down")

    figures = {}
    for number, (enable, end) in enumerate(windows, start=1):
        label = f"{path} window {number}"
        settle, final = settling_time(centre, envelope, enable, end, label)
        _gain_check(20 * math.log10(2 * final / source_emf), reference_gain_db, label)
        figures[f"wake{number}_ns"] = settle * 1e9
    result = {"wake_ns": max(figures.values())}
    result.update(figures)
    result["bias_gap_ns"] = (bias_on - bias_off) * 1e9
    result.update(reset_order(centre, envelope, final, facts, facts_path, windows[-1][1], time[-1]))
    return _finite(result, path)


def reset_order(centre, envelope, settled, facts, facts_path, last_end, data_end):
    """Mute and bias removal after rst_n falls in the active window.

    The output counts as muted once its envelope stays MUTE_DROP_DB below the
    settled level of the last window. The lead is the time from that point
    to the fall of bias_en, negative when the bias goes first."""
    reset = _fact(facts, "reset_ns", facts_path) * 1e-9
    bias_off = _fact(facts, "reset_bias_off_ns", facts_path) * 1e-9
    if not last_end <= reset < bias_off <= data_end:
        raise MeasureError(f"{facts_path}: rst_n falls at {reset * 1e9:.6g} ns and bias_en at "
                           f"{bias_off * 1e9:.6g} ns, not in that order after the last window "
                           f"({last_end * 1e9:.6g} ns) and within the data")
    after = centre >= reset
    if np.any(np.isnan(envelope[after])):
        raise MeasureError(f"{facts_path}: fewer than {MIN_POINTS_PER_PERIOD} samples "
                           "in an RF period after reset")
    threshold = settled * 10 ** (-MUTE_DROP_DB / 20)
    above = np.flatnonzero(after & (envelope > threshold))
    if len(above) == 0:
        muted = reset
    elif above[-1] == len(centre) - 1:
        raise MeasureError(f"{facts_path}: the output never falls {MUTE_DROP_DB} dB "
                           "below its settled level after reset")
    else:
        last = above[-1]
        level = 20 * np.log10(envelope[last:last + 2] / threshold)
        fraction = level[0] / (level[0] - level[1])
        muted = centre[last] + fraction * (centre[last + 1] - centre[last])
    return {"reset_mute_ns": (muted - reset) * 1e9,
            "reset_bias_ns": (bias_off - reset) * 1e9,
            "reset_lead_ns": (bias_off - muted) * 1e9}


def measure_startup(path, facts_path):
    table = read_wrdata(path, 2)
    facts = read_facts(facts_path)
    enable = _fact(facts, "enable_ns", facts_path) * 1e-9
    stop = enable + START_FINAL_DELAY_NS * 1e-9
    time, current = table[:, 0], table[:, 1]
    if enable < time[0]:
        raise MeasureError(f"{path}: data start after the enable time")
    if stop > time[-1]:
        raise MeasureError(f"{path}: data end at {time[-1] * 1e9:.6g} ns, before "
                           f"enable + {START_FINAL_DELAY_NS:g} ns")

    final = float(np.interp(stop, time, current))
    figures = {"final_ma": final * 1e3}
    if final < START_MIN_CURRENT_A:
        return _finite(figures, path)

    # last upward crossing of the threshold
    threshold = START_FRACTION * final
    inside = (time > enable) & (time < stop)
    grid = np.concatenate([[enable], time[inside], [stop]])
    samples = np.interp(grid, time, current)
    rising = np.flatnonzero((samples[:-1] < threshold) & (samples[1:] >= threshold))
    if len(rising) == 0:
        start = enable
    else:
        k = rising[-1]
        start = grid[k] + (threshold - samples[k]) / (samples[k + 1] - samples[k]) \
            * (grid[k + 1] - grid[k])
    figures["start_ns"] = (start - enable) * 1e9
    return _finite(figures, path)


def measure_power(path, facts_path):
    table = read_wrdata(path, 2)
    facts = read_facts(facts_path)
    vdd = _fact(facts, "vdd_v", facts_path)
    keys = ["active_from_ns", "active_to_ns", "off_from_ns", "off_to_ns"]
    active_from, active_to, off_from, off_to = \
        (_fact(facts, key, facts_path) * 1e-9 for key in keys)
    time, current = table[:, 0], table[:, 1]
    active = window_average(time, current, active_from, active_to,
                            f"{path} active window")
    off = window_average(time, current, off_from, off_to, f"{path} off window")
    return _finite({
        "active_mw": vdd * active * 1e3,
        "pd_ua":     off * 1e6,
    }, path)


def measure_p1db(path):
    table = read_plain(path, ["pin_dbm", "pout_dbm"])
    if len(table) < 2:
        raise MeasureError(f"{path}: a sweep needs at least two points")
    pin, pout = table[:, 0], table[:, 1]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError(f"{path}: input power must rise from row to row")

    compression = (pout[0] - pin[0]) - (pout - pin)
    reached = np.flatnonzero(compression >= COMPRESSION_DB)
    if len(reached) == 0:
        raise MeasureError(f"{path}: gain never compresses by {COMPRESSION_DB:g} dB "
                           f"(at most {compression.max():.3f} dB up to "
                           f"{pin[-1]:.6g} dBm)")
    k = reached[0]
    fraction = (COMPRESSION_DB - compression[k - 1]) / \
        (compression[k] - compression[k - 1])
    return _finite({"p1db_dbm": float(pin[k - 1] + fraction * (pin[k] - pin[k - 1]))},
                   path)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

KINDS = {
    "amp":      (measure_amp,      ["FILE.s2p"]),
    "chain":    (measure_chain,    ["FILE.s2p"]),
    "states":   (measure_states,   ["FOLDER"]),
    "codes":    (measure_codes,    ["FILE"]),
    "function": (measure_function, ["FILE", "FACTS"]),
    "wake":     (measure_wake,     ["FILE", "FACTS"]),
    "startup":  (measure_startup,  ["FILE", "FACTS"]),
    "power":    (measure_power,    ["FILE", "FACTS"]),
    "p1db":     (measure_p1db,     ["FILE"]),
}


def format_figure(name, value):
    return f"{name} = {value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in KINDS:
        given = argv[0] if argv else "nothing"
        print(f"measure: kind must be one of {', '.join(KINDS)} (got {given})",
              file=sys.stderr)
        return 2
    kind, arguments = argv[0], argv[1:]
    function, names = KINDS[kind]
    if len(arguments) != len(names):
        print(f"measure {kind}: usage: python3 -m ocatten.measure {kind} "
              f"{' '.join(names)}", file=sys.stderr)
        return 2

    # compute every figure before the first is printed
    warnings.simplefilter("ignore")
    try:
        figures = function(*arguments)
    except MeasureError as error:
        print(f"measure {kind}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure {kind}: failed with {type(error).__name__}: {error}",
              file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
