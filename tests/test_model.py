# ----------------------------------------------------------------------------
# test_model.py  known-answer checks of the model fit
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocatten import measure, model
from ocatten.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
FREQUENCY = np.linspace(1e9, 4e9, 16)

# a 16 dB section with a lagging shelf, and one that leads
SECTIONS = [
    (0.94, 0.53, 0.11, 0.56, 0.11, 0.02, 0.05),
    (0.88, 0.51, 0.10, 0.57, 0.12, 0.0, 0.1),
    (0.79, 0.35, 0.01, 0.44, 0.01, 0.05, 0.02),
    (0.62, 0.26, 0.04, 0.41, 0.06, 0.0, 0.1),
    (0.39, 0.14, 0.01, 0.35, 0.01, 0.0, 0.1),
    (0.15, 0.06, 0.02, 0.39, 0.11, 0.08, 0.03),
]
REFERENCE = (-2.3, 2.9, 0.39, 0.73, 0.096, 0.16)


# ----------------------------------------------------------------------------
# writers
# ----------------------------------------------------------------------------

def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12g}" for value in row)
                                  for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_transistor_runs(folder, p1db_dbm=-5.0, gain_db=4.9, final_ma=15.0):
    """Power sweep of a tanh output and an exponential bias start."""
    vsat = model.saturation_voltage(gain_db, p1db_dbm)
    rows = []
    for level in model.POWER_DBM:
        drive = 10 ** (gain_db / 20) * math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        output = vsat * model.tanh_fundamental(drive / vsat)
        rows.append((level, 10 * math.log10(output ** 2 / 2 / 50 / 1e-3)))
    power = write_table(folder / "power.txt", ["pin_dbm", "pout_dbm"], rows)

    time = np.linspace(0, 1150e-9, 2301)
    current = final_ma * 1e-3 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 20e-9))
    startup = write_table(folder / "startup.txt", ["time", "idrv"],
                          np.column_stack([time, current]))
    facts = folder / "startup.facts"
    facts.write_text("enable_ns 100\n")
    return power, startup, facts


def known_states():
    return model.reference_response(REFERENCE, FREQUENCY) \
        * model.code_response(SECTIONS, FREQUENCY)


# ----------------------------------------------------------------------------
# fitting
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("section", [SECTIONS[0], SECTIONS[5]])
def test_section_fit_returns_the_known_response(section):
    target = np.log(model.section_response(section, FREQUENCY))
    fitted = model.section_response(model.fit_section(FREQUENCY, target), FREQUENCY)
    error = np.log(fitted) - target
    assert np.abs(error.real).max() * 20 / math.log(10) < 1e-3
    assert np.degrees(np.abs(error.imag)).max() < 0.01


@pytest.mark.parametrize("zero, pole, sign", [(0.05, 0.01, 1), (0.01, 0.05, -1)])
def test_section_fit_keeps_attenuation_and_phase_sign(zero, pole, sign):
    # 6 dB with a lead, then with a lag, of 2.3 to 9.0 deg
    s = model.normalised(FREQUENCY)
    known = 0.5 * (1 + zero * s) / (1 + pole * s)
    fitted = model.section_response(model.fit_section(FREQUENCY, np.log(known)), FREQUENCY)
    phase = np.degrees(np.angle(fitted))
    assert measure.db(fitted) == pytest.approx(measure.db(known), abs=0.01)
    assert phase == pytest.approx(np.degrees(np.angle(known)), abs=0.05)
    assert np.all(sign * phase > 1.0)


def test_bit_weights_split_the_states_even_past_180_degrees():
    weights = np.array([[math.log(10 ** (-0.5 * 2 ** bit / 20)) + 1j * math.radians(phase)]
                        for bit, phase in enumerate([1, -2, 3, 40, 100, 120])])
    ratio = np.exp(model.bit_matrix() @ weights)
    assert np.degrees(np.angle(ratio[48, 0])) == pytest.approx(-140.0)
    assert model.bit_weights(ratio) == pytest.approx(weights, abs=1e-12)


def test_reference_fit_gives_the_gain_at_the_tone():
    s21 = model.reference_response(REFERENCE, FREQUENCY)
    fitted = model.reference_response(model.fit_reference(FREQUENCY, s21), FREQUENCY)
    assert measure.db(fitted[7]) == pytest.approx(measure.db(s21[7]), abs=0.01)
    assert np.abs(measure.db(fitted) - measure.db(s21)).max() < 0.05


def test_state_errors_of_known_states():
    # every code 0.1 dB heavy, odd codes 2 deg ahead
    codes = np.arange(64)
    ratio = 10 ** (-(0.5 * codes + 0.1 * (codes > 0)) / 20) \
        * np.exp(1j * np.radians(2.0 * (codes % 2)))
    s21 = 3.0 * ratio[:, None] * np.ones(len(FREQUENCY))
    figures = model.state_errors(FREQUENCY, s21, "known")
    assert figures["rms_amp_db"] == pytest.approx(0.1, abs=1e-9)
    assert figures["rms_phase_deg"] == pytest.approx(2.0 * math.sqrt(32 / 63), abs=1e-9)
    assert figures["gain_tone_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-9)


def test_tanh_compression_point_against_sampled_fundamental():
    drive = model.compression_drive()
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    fundamental = 2 * np.abs(np.fft.rfft(np.tanh(drive * np.sin(angle)))[1]) / 4096
    assert fundamental / drive == pytest.approx(10 ** (-1 / 20), abs=1e-6)
    assert model.tanh_fundamental(0.01) == pytest.approx(0.01 - 0.01 ** 3 / 4, rel=1e-6)

    # 0 dB gain and 0 dBm: 0.316 V at the output before compression
    assert model.saturation_voltage(0.0, 0.0) == pytest.approx(math.sqrt(0.1) / drive)


def test_fit_recovers_vsat_and_wake_constant(tmp_path):
    power, startup, facts = write_transistor_runs(tmp_path, p1db_dbm=-5.0)
    parameters, found = model.fit(FREQUENCY, known_states(), power, startup, facts)
    # the sweep's 2 dB steps put the interpolated P1dB 0.08 dB low
    assert found["p1db_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert parameters["vsat"] == pytest.approx(
        model.saturation_voltage(4.9, found["p1db_dbm"]), rel=1e-3)
    assert parameters["vsat"] == pytest.approx(model.saturation_voltage(4.9, -5.0), rel=0.02)
    assert found["start_ns"] == pytest.approx(20 * math.log(10), abs=0.05)
    assert parameters["tau_wake"] == pytest.approx(20e-9, rel=0.005)


# ----------------------------------------------------------------------------
# missing and garbled runs
# ----------------------------------------------------------------------------

def test_missing_power_sweep_fails(tmp_path):
    power, startup, facts = write_transistor_runs(tmp_path)
    power.unlink()
    with pytest.raises(MeasureError, match="not found"):
        model.fit(FREQUENCY, known_states(), power, startup, facts)


def test_garbled_power_sweep_fails(tmp_path):
    power, startup, facts = write_transistor_runs(tmp_path)
    power.write_text(power.read_text().replace("-6 ", "-6dBm ", 1))
    with pytest.raises(MeasureError, match="not a number"):
        model.fit(FREQUENCY, known_states(), power, startup, facts)


def test_bias_that_never_starts_fails(tmp_path):
    power, startup, facts = write_transistor_runs(tmp_path, final_ma=0.2)
    with pytest.raises(MeasureError, match="never started"):
        model.fit(FREQUENCY, known_states(), power, startup, facts)


def test_missing_state_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model.read_states(tmp_path)


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "\n".join(["broken", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                      "let x = v(nowhere)", ".endc", ".end"])
    with pytest.raises(MeasureError, match="ngspice reported"):
        model.run_ngspice(tmp_path, "broken", deck)


FALLBACK_LOG = """Warning: singular matrix:  check node xdut.xron.xcore.h4
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
{finish}
Note: only 2 ports 1 and 2 are supported by wrs2p
"""


def test_transient_fallback_is_counted():
    log = FALLBACK_LOG.format(finish="Note: Transient op finished successfully")
    assert model.check_log(log + log, "deck", "log") == 2


@pytest.mark.parametrize("finish", ["", "Error: Transient op failed, timestep too small"])
def test_fallback_without_success_fails(finish):
    with pytest.raises(MeasureError, match="source stepping failed"):
        model.check_log(FALLBACK_LOG.format(finish=finish), "deck", "log")


def test_gmin_failure_alone_is_recovered():
    assert model.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n",
                           "deck", "log") == 0


def test_bench_outside_signoff_prints_no_figure():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "ocatten.model", "bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# ----------------------------------------------------------------------------
# decks and the compiled model
# ----------------------------------------------------------------------------

def test_top_cell_keeps_only_cells_the_netlist_lacks():
    text = model.channel_top(ROOT / "cells" / "ocatten.sp", CASES / "netlist.spice")
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == [f".include {ROOT / 'cells' / 'coil.sp'}"]
    assert ".subckt ocatten rfin rfout" in text


def test_compiled_model_follows_the_fitted_responses(tmp_path):
    osdi = ROOT / model.OSDI
    assert osdi.is_file(), "build/model/ocatten.osdi missing (make build)"
    parameters = model.pack_parameters(REFERENCE, SECTIONS, 1.0, 20e-9)
    model.write_parameters(tmp_path / "fit.lib", parameters, "test fit, 1.2 V, 27 C")
    deck = model.states_deck("model test", model._model_lines(tmp_path / "fit.lib", 1.2),
                             4, osdi)
    model.run_ngspice(tmp_path, "states", deck, kit=False)
    frequency, s21 = model.read_states(tmp_path)
    expected = model.reference_response(REFERENCE, frequency) \
        * model.code_response(SECTIONS, frequency)
    assert np.abs(s21 / expected - 1).max() < 1e-5


def test_compiled_model_wakes_with_its_time_constant(tmp_path):
    osdi = ROOT / model.OSDI
    assert osdi.is_file(), "build/model/ocatten.osdi missing (make build)"
    parameters = model.pack_parameters(REFERENCE, SECTIONS, 1.0, 20e-9)
    model.write_parameters(tmp_path / "fit.lib", parameters, "test fit, 1.2 V, 27 C")
    deck = "\n".join([
        "model wake test", *model._model_lines(tmp_path / "fit.lib", 1.2),
        "vdd   vdd     0   1.2",
        "ven   bias_en 0   pwl(0 0 20n 0 20.1n 1.2)",
        "vsrc  source  0   dc 0 sin(0 0.01 2.4G)",
        "rsrc  source  rfin 50",
        "rload rfout   0   50",
        "xdut  rfin rfout 0 0 0 0 0 0 bias_en vdd 0 ocatten",
        ".control", f"pre_osdi {osdi}", "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames",
        "tran 5p 200n 0 5p", "wrdata wake.txt v(rfout)", ".endc", ".end"])
    model.run_ngspice(tmp_path, "wake", deck, kit=False)
    table = measure.read_wrdata(tmp_path / "wake.txt", 2)
    centre, envelope = measure.tone_envelope(table[:, 0], table[:, 1], 2.4e9)
    final = envelope[-20:].mean()
    crossing = centre[np.flatnonzero(envelope >= 0.9 * final)[0]]
    assert crossing - 20.05e-9 == pytest.approx(20e-9 * math.log(10), rel=0.03)
    assert 20 * math.log10(2 * final / 0.01) == pytest.approx(
        measure.db(model.reference_response(REFERENCE, [2.4e9]))[0], abs=0.02)
