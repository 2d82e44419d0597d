# ----------------------------------------------------------------------------
# test_measure.py  known-answer checks of the bench figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ocatten import measure
from ocatten.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
PAD = CASES / "pad_3db.s2p"
PAD_S21 = 7.079216e-01


# ----------------------------------------------------------------------------
# writers
# ----------------------------------------------------------------------------

def write_s2p(path, frequency, s):
    lines = ["!2-port S-parameter file", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for f, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        numbers = " ".join(f"{part:.12e}" for value in values
                           for part in (value.real, value.imag))
        lines.append(f" {f:.9e} {numbers}")
    path.write_text("\n".join(lines) + "\n")
    return path


def two_port(s11, s21, s12, s22):
    count = max(len(np.atleast_1d(value)) for value in (s11, s21, s12, s22))
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def from_db(value_db, degrees=0.0):
    return 10 ** (np.asarray(value_db) / 20) * np.exp(1j * np.radians(degrees))


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12g}" for value in row)
                                  for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_facts(path, facts):
    path.write_text("".join(f"{key} {value:.12g}\n" for key, value in facts.items()))
    return path


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1",
                       OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "ocatten.measure", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


# ----------------------------------------------------------------------------
# touchstone reader
# ----------------------------------------------------------------------------

def test_pad_from_ngspice_gives_loss_and_mu():
    chain = measure.measure_chain(PAD)
    assert chain["il_db"] == pytest.approx(-20 * math.log10(PAD_S21), abs=1e-6)
    assert chain["s11_max_db"] == pytest.approx(-93.84, abs=0.01)

    # matched pad: mu = 1 / |S12 S21|
    amp = measure.measure_amp(PAD)
    assert amp["mu_min"] == pytest.approx(1 / PAD_S21 ** 2, rel=1e-3)
    assert amp["s21_4g_db"] == pytest.approx(-3.0003, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("garbled_option.s2p",  "is not '# Hz S RI R 50'"),
    ("no_option.s2p",       "data before the option line"),
    ("garbled_text.s2p",    "is not a number"),
    ("garbled_columns.s2p", "8 columns"),
    ("empty.s2p",           "empty"),
    ("absent.s2p",          "not found"),
])
def test_garbled_touchstone_is_rejected(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_touchstone(CASES / name)


def test_touchstone_nan_and_backwards_frequency(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    s = two_port(0.1, 0.5, 0.5, 0.1 + 0 * frequency)
    path = write_s2p(tmp_path / "nan.s2p", frequency, s)
    path.write_text(path.read_text().replace("5.000000000000e-01", "nan", 1))
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_touchstone(path)

    path = write_s2p(tmp_path / "back.s2p", frequency[::-1], s)
    with pytest.raises(MeasureError, match="increasing"):
        measure.read_touchstone(path)


# ----------------------------------------------------------------------------
# amp and chain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("s11, s22", [(0.3, 0.5), (0.5, 0.3)])
def test_mu_of_unilateral_amp_is_one_over_s22(tmp_path, s11, s22):
    frequency = np.linspace(1e9, 4e9, 4)
    s = two_port(s11 + 0 * frequency, 4.0, 0.0, s22 * np.exp(1j * frequency / 1e9))
    figures = measure.measure_amp(write_s2p(tmp_path / "amp.s2p", frequency, s))
    assert figures["mu_min"] == pytest.approx(1 / s22, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_picks_the_worst_frequency(tmp_path, order):
    frequency = np.array([0.5e9, 2e9, 10e9])
    s22 = np.array([0.2, 0.8, 0.4])[::order]
    s = two_port(0.3 + 0 * frequency, 3.0, 0.0, s22)
    figures = measure.measure_amp(write_s2p(tmp_path / "amp.s2p", frequency, s))
    assert figures["mu_min"] == pytest.approx(1 / 0.8, rel=1e-9)


def test_amp_band_edges_are_interpolated(tmp_path):
    # edges at 1 and 4 GHz fall between samples, worst values sit just outside
    frequency = np.arange(0.15e9, 20e9, 0.3e9)
    f_ghz = frequency / 1e9
    s = two_port(from_db(-30 + 3 * f_ghz, 40), from_db(10 - f_ghz, -90),
                 from_db(-40 + 0 * f_ghz), from_db(-10 - 3 * f_ghz, 10))
    figures = measure.measure_amp(write_s2p(tmp_path / "amp.s2p", frequency, s))
    assert figures["s21_4g_db"] == pytest.approx(6.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-18.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-13.0, abs=1e-9)


def test_band_outside_the_data_fails(tmp_path):
    frequency = np.linspace(1.5e9, 4e9, 6)
    s = two_port(0.1 + 0 * frequency, 0.5, 0.5, 0.1)
    path = write_s2p(tmp_path / "narrow.s2p", frequency, s)
    with pytest.raises(MeasureError, match="do not cover"):
        measure.measure_chain(path)


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_chain_takes_the_largest_loss_in_band(tmp_path, slope):
    frequency = np.linspace(0.5e9, 5e9, 10)
    f_ghz = frequency / 1e9
    s21_db = -4.0 - slope * (f_ghz - 2.5)
    s = two_port(from_db(-20 - 2 * f_ghz), from_db(s21_db), from_db(s21_db), 0.0)
    figures = measure.measure_chain(write_s2p(tmp_path / "chain.s2p", frequency, s))
    assert figures["il_db"] == pytest.approx(4.0 + abs(slope) * 1.5, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-22.0, abs=1e-9)


# ----------------------------------------------------------------------------
# states
# ----------------------------------------------------------------------------

STATE_FREQUENCY = np.array([0.5e9, 1e9, 2e9, 3e9, 4e9, 5e9])


def write_states(folder, amplitude_error, phase_error, reference_phase=179.0):
    """amplitude_error(f_index, code) in dB and phase_error in degrees."""
    reference_db = np.array([-1.0, -3.0, -3.5, -4.0, -3.2, -9.0])
    for code in range(64):
        extra_db = np.array([amplitude_error(i, code) if code else 0.0
                             for i in range(len(STATE_FREQUENCY))])
        extra_deg = np.array([phase_error(i, code) if code else 0.0
                              for i in range(len(STATE_FREQUENCY))])
        s21 = from_db(reference_db - 0.5 * code - extra_db,
                      reference_phase + extra_deg)
        s11 = from_db(-12.0 if code == 37 else -20.0) + 0 * s21
        s22 = from_db(np.where(STATE_FREQUENCY == 4e9, -14.0, -22.0) if code == 5
                      else -22.0 + 0 * STATE_FREQUENCY)
        s = two_port(s11, s21, s21, s22)
        write_s2p(folder / f"state_{code:02d}.s2p", STATE_FREQUENCY, s)


def test_states_every_code_heavy(tmp_path):
    write_states(tmp_path, lambda i, code: 0.1, lambda i, code: 2.0)
    figures = measure.measure_states(tmp_path)
    assert figures["rms_amp_db"] == pytest.approx(0.1, abs=1e-6)
    assert figures["rms_phase_deg"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gain_min_db"] == pytest.approx(-4.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-12.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-14.0, abs=1e-9)
    assert figures["gain_1g_db"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["gain_2g4_db"] == pytest.approx(-3.7, abs=1e-9)
    assert figures["gain_4g_db"] == pytest.approx(-3.2, abs=1e-9)

    summary = (tmp_path / "states_summary.csv").read_text().splitlines()
    assert summary[0] == "frequency_hz,rms_amp_db,rms_phase_deg"
    assert len(summary) == 1 + 4


@pytest.mark.parametrize("worst_index", [1, 4])
def test_states_worst_frequency_and_true_rms(tmp_path, worst_index):
    # alternating signs cancel in a mean but not in the RMS, and the
    # out-of-band points carry the largest errors of all
    def amplitude(i, code):
        size = {0: 5.0, 5: 5.0, worst_index: 0.3}.get(i, 0.1)
        return size if code % 2 else -size

    def phase(i, code):
        size = {0: 90.0, 5: 90.0, 5 - worst_index: 4.0}.get(i, 1.0)
        return size if code % 2 else -size

    write_states(tmp_path, amplitude, phase)
    figures = measure.measure_states(tmp_path)
    assert figures["rms_amp_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["rms_phase_deg"] == pytest.approx(4.0, abs=1e-6)


def test_states_phase_wraps_and_keeps_its_sign(tmp_path):
    # reference at 179 deg, every other state at 179 + 3 = -178 deg
    write_states(tmp_path, lambda i, code: 0.0, lambda i, code: 3.0)
    assert measure.measure_states(tmp_path)["rms_phase_deg"] == \
        pytest.approx(3.0, abs=1e-6)


def test_states_missing_file_fails(tmp_path):
    write_states(tmp_path, lambda i, code: 0.0, lambda i, code: 0.0)
    (tmp_path / "state_42.s2p").unlink()
    with pytest.raises(MeasureError, match="state_42.s2p"):
        measure.measure_states(tmp_path)
    assert not (tmp_path / "states_summary.csv").exists()


# ----------------------------------------------------------------------------
# source reflection
# ----------------------------------------------------------------------------

def ideal_states(s11_of_code):
    """Exact 0.5 dB steps into a matched load, with each state's own S11."""
    frequency = STATE_FREQUENCY
    states = []
    for code in range(64):
        s21 = from_db(-3.0 - 0.5 * code + 0 * frequency, 20.0)
        s11 = s11_of_code(code) + 0 * s21
        states.append(two_port(s11, s21, s21, 0 * s21))
    return frequency, np.stack(states, axis=1)


def test_source_on_matched_states_changes_nothing():
    frequency, s = ideal_states(lambda code: 0.0)
    amplitude, phase = measure.worst_under_source(frequency, s, 0.5, "matched")
    assert amplitude == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert measure.source_gamma_max(frequency, s, "matched") == 1.0


def test_source_on_one_mismatched_state_gives_its_closed_form():
    # state 37 alone reflects 0.5, so only it moves, by 1 / (1 - gamma 0.5),
    # and the RMS over 63 states is its own error over sqrt(63)
    reflection = 0.5
    frequency, s = ideal_states(lambda code: reflection if code == 37 else 0.0)
    magnitude = 0.2
    amplitude, phase = measure.worst_under_source(frequency, s, magnitude, "one state")
    worst_db = abs(20 * np.log10(1 - magnitude * reflection))
    worst_deg = np.degrees(np.arctan(magnitude * reflection))
    assert amplitude == pytest.approx(worst_db / np.sqrt(63), rel=1e-6)
    assert phase == pytest.approx(worst_deg / np.sqrt(63), rel=1e-6)

    # the amplitude limit binds first, at a source in phase with the state
    bound = (1 - 10 ** (-measure.RMS_AMPLITUDE_LIMIT_DB * np.sqrt(63) / 20)) / reflection
    assert measure.source_gamma_max(frequency, s, "one state") == pytest.approx(bound, abs=1e-5)


def test_source_figures_printed_by_states(tmp_path):
    write_states(tmp_path, lambda i, code: 0.1, lambda i, code: 2.0)
    figures = measure.measure_states(tmp_path)
    assert 0.0 < figures["src_gamma_max"] <= 1.0
    assert figures["src_rms_amp_db"] == pytest.approx(0.1, abs=0.05)
    assert figures["src_rms_phase_deg"] == pytest.approx(2.0, abs=0.5)


# ----------------------------------------------------------------------------
# codes and function
# ----------------------------------------------------------------------------

def code_rows(bit_error, reference_db=-2.0, order_seed=3):
    rows = []
    for code in range(64):
        attenuation = sum((0.5 * 2 ** k + bit_error.get(k, 0.0))
                          for k in range(6) if code >> k & 1)
        rows.append((code, reference_db - attenuation, -10.0 - code))
    np.random.default_rng(order_seed).shuffle(rows)
    return rows


@pytest.mark.parametrize("bit_error, min_step, signed", [
    ({5: -0.4, 0: 0.3}, -0.2, {5: -0.4, 0: 0.3}),
    ({5: 0.3, 0: -0.4}, 0.1, {5: 0.3, 0: -0.4}),
    ({5: -0.4},         0.1, {5: -0.4}),
])
def test_codes_bit_error_is_largest_absolute(tmp_path, bit_error, min_step, signed):
    path = write_table(tmp_path / "codes.txt", ["code", "gain_db", "phase_deg"],
                       code_rows(bit_error))
    figures = measure.measure_codes(path)
    assert figures["bit_err_db"] == pytest.approx(0.4, abs=1e-9)
    assert figures["min_step_db"] == pytest.approx(min_step, abs=1e-9)
    for k in range(6):
        assert figures[f"bit_err_{k}_db"] == pytest.approx(signed.get(k, 0.0), abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1],                            "codes missing"),
    (lambda rows: rows[:-1] + [rows[0]],                "listed twice"),
    (lambda rows: rows[:-1] + [(64, 0.0, 0.0)],         "0 to 63"),
    (lambda rows: rows[:-1] + [(rows[-1][0] + 0.5, 0.0, 0.0)], "whole numbers"),
])
def test_codes_table_must_hold_every_code_once(tmp_path, change, message):
    path = write_table(tmp_path / "codes.txt", ["code", "gain_db", "phase_deg"],
                       change(code_rows({})))
    with pytest.raises(MeasureError, match=message):
        measure.measure_codes(path)


def test_codes_wrong_header_fails(tmp_path):
    path = write_table(tmp_path / "codes.txt", ["code", "phase_deg", "gain_db"],
                       code_rows({}))
    with pytest.raises(MeasureError, match="header"):
        measure.measure_codes(path)


FUNCTION_FACTS = {"source_emf_v": 0.2, "reference_gain_db": -5.0}


def function_rows(error, gain_db=-5.0):
    reference = 0.1 * 10 ** (gain_db / 20)
    return [(code, reference * 10 ** (-(0.5 * code + error.get(code, 0.0)) / 20))
            for code in (0, 1, 2, 4, 8, 16, 32, 63)]


@pytest.mark.parametrize("error", [{16: 0.3, 4: -0.2}, {16: -0.2, 4: 0.3},
                                   {63: -0.3, 1: 0.1}])
def test_function_code_error(tmp_path, error):
    table = write_table(tmp_path / "function.txt", ["code", "amplitude_v"],
                        function_rows(error)[::-1])
    facts = write_facts(tmp_path / "facts.txt", FUNCTION_FACTS)
    figures = measure.measure_function(table, facts)
    assert figures["code_err_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["tran_gain_db"] == pytest.approx(-5.0, abs=1e-9)


def test_function_lost_gain_fails_naming_both(tmp_path):
    table = write_table(tmp_path / "function.txt", ["code", "amplitude_v"],
                        function_rows({}, gain_db=-25.0))
    facts = write_facts(tmp_path / "facts.txt", FUNCTION_FACTS)
    with pytest.raises(MeasureError, match=r"-25\.000 dB.*-5\.000 dB"):
        measure.measure_function(table, facts)


def test_function_needs_code_zero_and_facts(tmp_path):
    facts = write_facts(tmp_path / "facts.txt", FUNCTION_FACTS)
    table = write_table(tmp_path / "function.txt", ["code", "amplitude_v"],
                        function_rows({})[1:])
    with pytest.raises(MeasureError, match="code 0"):
        measure.measure_function(table, facts)

    table = write_table(tmp_path / "function.txt", ["code", "amplitude_v"],
                        function_rows({}))
    short = write_facts(tmp_path / "short.txt", {"source_emf_v": 0.2})
    with pytest.raises(MeasureError, match="missing key 'reference_gain_db'"):
        measure.measure_function(table, short)


# ----------------------------------------------------------------------------
# wake
# ----------------------------------------------------------------------------

TONE_HZ = 2.4e9
EMF_V = 0.0632
REFERENCE_GAIN_DB = -4.0
WINDOWS_NS = [(100.0, 600.0), (650.0, 1150.0)]


def settle_ns(tau_ns, depth):
    return tau_ns * math.log(depth / (1 - 10 ** (-0.5 / 20)))


RESET_NS = 1160.0
MUTE_TAU_NS = 3.0


def mute_ns(depth):
    """Time for a 31.5 dB exponential fall to pass 20 dB below its start."""
    return MUTE_TAU_NS * math.log(depth / (10 ** (-20 / 20) - (1 - depth)))


def write_wake(folder, taus_ns, gain_db=REFERENCE_GAIN_DB, end_ns=1300.0, bias_off_ns=640.0, bias_on_ns=655.0,
               reset_bias_off_ns=1245.0, mute_depth_db=31.5):
    final = EMF_V / 2 * 10 ** (gain_db / 20)
    muted = final * 10 ** (-31.5 / 20)
    depth = 1 - muted / final

    # uneven steps near 24 points per RF period, as a simulator would give
    rng = np.random.default_rng(7)
    step = 1 / TONE_HZ / 24
    time = np.cumsum(step * rng.uniform(0.5, 1.5, int(end_ns * 1e-9 / step * 1.1)))
    time = np.concatenate([[0.0], time[time <= end_ns * 1e-9]])

    envelope = np.full_like(time, muted)
    for (enable, end), tau in zip(WINDOWS_NS, taus_ns):
        inside = (time >= enable * 1e-9) & (time < end * 1e-9)
        age = time[inside] - enable * 1e-9
        envelope[inside] = final * (1 - depth * np.exp(-age / (tau * 1e-9)))

    # on from the last window to rst_n, then an exponential fall to mute
    reset_muted = final * 10 ** (-mute_depth_db / 20)
    held = (time >= WINDOWS_NS[-1][1] * 1e-9) & (time < RESET_NS * 1e-9)
    envelope[held] = final
    falling = time >= RESET_NS * 1e-9
    age = time[falling] - RESET_NS * 1e-9
    envelope[falling] = reset_muted + (final - reset_muted) * np.exp(-age / (MUTE_TAU_NS * 1e-9))
    voltage = 0.01 + envelope * np.sin(2 * np.pi * TONE_HZ * time + 0.3)
    table = write_table(folder / "wake.txt", ["time", "v(out)"],
                        np.column_stack([time, voltage]))
    facts = {"tone_hz": TONE_HZ, "source_emf_v": EMF_V, "reference_gain_db": REFERENCE_GAIN_DB,
             "bias_off_ns": bias_off_ns, "bias_on_ns": bias_on_ns,
             "reset_ns": RESET_NS, "reset_bias_off_ns": reset_bias_off_ns}
    for number, (enable, end) in enumerate(WINDOWS_NS, start=1):
        facts[f"enable{number}_ns"] = enable
        facts[f"end{number}_ns"] = end
    return table, write_facts(folder / "facts.txt", facts), depth


@pytest.mark.parametrize("taus_ns", [(20.0, 40.0), (40.0, 20.0)])
def test_wake_settling_of_exponential_envelope(tmp_path, taus_ns):
    table, facts, depth = write_wake(tmp_path, taus_ns)
    figures = measure.measure_wake(table, facts)
    expected = [settle_ns(tau, depth) for tau in taus_ns]
    assert figures["wake1_ns"] == pytest.approx(expected[0], abs=0.3)
    assert figures["wake2_ns"] == pytest.approx(expected[1], abs=0.3)
    assert figures["wake_ns"] == pytest.approx(max(expected), abs=0.3)
    assert figures["bias_gap_ns"] == pytest.approx(15.0)


@pytest.mark.parametrize("reset_bias_off_ns", [1245.0, 1163.0])
def test_wake_reset_mutes_before_bias(tmp_path, reset_bias_off_ns):
    table, facts, depth = write_wake(tmp_path, (20.0, 20.0), reset_bias_off_ns=reset_bias_off_ns)
    figures = measure.measure_wake(table, facts)
    expected = mute_ns(depth)
    assert figures["reset_mute_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["reset_bias_ns"] == pytest.approx(reset_bias_off_ns - RESET_NS)
    assert figures["reset_lead_ns"] == pytest.approx(reset_bias_off_ns - RESET_NS - expected, abs=0.5)


def test_wake_reset_without_mute_fails(tmp_path):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0), mute_depth_db=10.0)
    with pytest.raises(MeasureError, match="never falls 20.0 dB"):
        measure.measure_wake(table, facts)


@pytest.mark.parametrize("reset_bias_off_ns", [1150.0, 1400.0])
def test_wake_reset_bias_out_of_order_fails(tmp_path, reset_bias_off_ns):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0), reset_bias_off_ns=reset_bias_off_ns)
    with pytest.raises(MeasureError, match="not in that order"):
        measure.measure_wake(table, facts)


@pytest.mark.parametrize("bias_off_ns, bias_on_ns", [(590.0, 655.0), (640.0, 645.0), (660.0, 655.0)])
def test_wake_last_window_must_start_powered_down(tmp_path, bias_off_ns, bias_on_ns):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0), bias_off_ns=bias_off_ns, bias_on_ns=bias_on_ns)
    with pytest.raises(MeasureError, match="does not wake from power-down"):
        measure.measure_wake(table, facts)


def test_wake_needs_bias_off(tmp_path):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0))
    facts.write_text(facts.read_text().replace("bias_off_ns", "bias_fall_ns"))
    with pytest.raises(MeasureError, match="missing key 'bias_off_ns'"):
        measure.measure_wake(table, facts)


def test_wake_lost_gain_fails(tmp_path):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0), gain_db=REFERENCE_GAIN_DB - 1.0)
    with pytest.raises(MeasureError, match=r"-5\.000 dB.*-4\.000 dB"):
        measure.measure_wake(table, facts)


def test_wake_window_outside_data_fails(tmp_path):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0), end_ns=1100.0)
    with pytest.raises(MeasureError, match="window 2.*outside the data"):
        measure.measure_wake(table, facts)


def test_wake_coarse_sampling_fails(tmp_path):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0))
    rows = table.read_text().splitlines()
    table.write_text("\n".join(rows[:1] + rows[1::6]) + "\n")
    with pytest.raises(MeasureError, match="fewer than 6 samples"):
        measure.measure_wake(table, facts)


def test_wake_window_keys_must_pair(tmp_path):
    table, facts, _ = write_wake(tmp_path, (20.0, 20.0))
    facts.write_text(facts.read_text().replace("end2_ns", "finish2_ns"))
    with pytest.raises(MeasureError, match="missing key 'end2_ns'"):
        measure.measure_wake(table, facts)


def test_wrdata_column_count_must_match(tmp_path):
    path = write_table(tmp_path / "three.txt", ["time", "v(out)", "i(vdd)"],
                       [(0, 0, 0), (1e-9, 0, 0)])
    with pytest.raises(MeasureError, match="header has 3 names, expected 2"):
        measure.read_wrdata(path, 2)


# ----------------------------------------------------------------------------
# startup and power
# ----------------------------------------------------------------------------

def write_startup(folder, final_a, end_ns=1200.0):
    time = np.linspace(0.0, end_ns * 1e-9, 4001)
    age = time - 120e-9
    current = np.where(age > 0, final_a * (1 - np.exp(-age / 30e-9)), 0.0)

    # glitch above the threshold right after enable
    current = np.where((time > 103e-9) & (time < 106e-9), 1.2 * final_a, current)
    table = write_table(folder / "idd.txt", ["time", "i(vdd)"],
                        np.column_stack([time, current]))
    return table, write_facts(folder / "facts.txt", {"enable_ns": 100.0})


def test_startup_takes_the_last_upward_crossing(tmp_path):
    table, facts = write_startup(tmp_path, 15e-3)
    figures = measure.measure_startup(table, facts)
    assert figures["start_ns"] == pytest.approx(20 + 30 * math.log(10), abs=0.2)
    assert figures["final_ma"] == pytest.approx(15.0, rel=1e-6)


def test_startup_below_one_milliamp_has_no_start_figure(tmp_path):
    table, facts = write_startup(tmp_path, 0.5e-3)
    figures = measure.measure_startup(table, facts)
    assert "start_ns" not in figures
    assert figures["final_ma"] == pytest.approx(0.5, rel=1e-6)


def test_startup_data_ending_early_fails(tmp_path):
    table, facts = write_startup(tmp_path, 15e-3, end_ns=1000.0)
    with pytest.raises(MeasureError, match="before enable"):
        measure.measure_startup(table, facts)


POWER_FACTS = {"vdd_v": 1.2, "active_from_ns": 200.0, "active_to_ns": 600.0,
               "off_from_ns": 800.0, "off_to_ns": 1100.0}


def write_power(folder):
    # dense samples early in the active ramp bias a plain mean low
    time = np.unique(np.concatenate([np.linspace(0, 1200e-9, 121),
                                     np.linspace(200e-9, 260e-9, 400)]))
    current = np.where(time < 700e-9, 8e-3 + 4e-3 * (time - 200e-9) / 400e-9, 2e-6)
    current = np.where(time < 200e-9, 1e-3, current)
    return write_table(folder / "idd.txt", ["time", "i(vdd)"],
                       np.column_stack([time, current]))


def test_power_is_time_average(tmp_path):
    table = write_power(tmp_path)
    facts = write_facts(tmp_path / "facts.txt", POWER_FACTS)
    figures = measure.measure_power(table, facts)
    assert figures["active_mw"] == pytest.approx(1.2 * 10.0, rel=1e-9)
    assert figures["pd_ua"] == pytest.approx(2.0, rel=1e-9)


def test_power_window_outside_data_fails(tmp_path):
    table = write_power(tmp_path)
    facts = write_facts(tmp_path / "facts.txt", dict(POWER_FACTS, off_to_ns=1300.0))
    with pytest.raises(MeasureError, match="off window.*outside the data"):
        measure.measure_power(table, facts)


def test_nan_in_table_fails(tmp_path):
    table = write_power(tmp_path)
    lines = table.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan"
    table.write_text("\n".join(lines) + "\n")
    facts = write_facts(tmp_path / "facts.txt", POWER_FACTS)
    with pytest.raises(MeasureError, match="not finite"):
        measure.measure_power(table, facts)


# ----------------------------------------------------------------------------
# p1db
# ----------------------------------------------------------------------------

def tanh_sweep(gain_db, saturation_v, pin_dbm):
    amplitude_in = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    linear = 10 ** (gain_db / 20)
    amplitude_out = saturation_v * np.tanh(linear * amplitude_in / saturation_v)
    return 10 * np.log10(amplitude_out ** 2 / (2 * 50) / 1e-3)


def test_p1db_of_tanh_compression(tmp_path):
    gain_db, saturation_v = 8.0, 0.4
    pin = np.arange(-30.0, 10.01, 0.25)

    # the reference is the gain at the lowest input, already 0.011 dB compressed
    scale = 10 ** (gain_db / 20) / saturation_v
    x_low = scale * math.sqrt(2 * 50 * 1e-3 * 10 ** (pin[0] / 10))
    target = 10 ** (-1 / 20) * math.tanh(x_low) / x_low
    x = brentq(lambda x: math.tanh(x) / x - target, 0.1, 2.0)
    expected = 10 * math.log10((x / scale) ** 2 / 100 / 1e-3)

    path = write_table(tmp_path / "p1db.txt", ["pin_dbm", "pout_dbm"],
                       np.column_stack([pin, tanh_sweep(gain_db, saturation_v, pin)]))
    assert measure.measure_p1db(path)["p1db_dbm"] == pytest.approx(expected, abs=0.02)


def test_p1db_without_compression_fails(tmp_path):
    pin = np.arange(-30.0, -15.0, 1.0)
    path = write_table(tmp_path / "p1db.txt", ["pin_dbm", "pout_dbm"],
                       np.column_stack([pin, tanh_sweep(8.0, 0.4, pin)]))
    with pytest.raises(MeasureError, match="never compresses"):
        measure.measure_p1db(path)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_cli_prints_figures():
    result = run_cli("chain", PAD.relative_to(ROOT))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["il_db", "s11_max_db"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(3.0003, abs=1e-4)


@pytest.mark.parametrize("arguments, message", [
    (["chain", CASES / "garbled_option.s2p"], "option line"),
    (["amp", CASES / "absent.s2p"],           "not found"),
    (["states", CASES],                       "state files missing"),
    (["decibels", PAD],                       "kind must be one of"),
    (["wake", PAD],                           "usage"),
])
def test_cli_failure_is_one_line_and_no_figure(arguments, message):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
