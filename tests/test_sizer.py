# ----------------------------------------------------------------------------
# test_sizer.py  sizer against an independent ABCD cascade
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from ocatten import sizer

DEVICE = sizer.middle_switch(sizer.SWITCH_DEFAULT)
BAND = np.linspace(1e9, 4e9, 13)


# ---------------------------------------------------------------- independent two-port
def series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]]).transpose(2, 0, 1)


def shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]]).transpose(2, 0, 1)


def to_y(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return np.array([[d / b, (b * c - a * d) / b], [-1 / b, a / b]]).transpose(2, 0, 1)


def to_abcd(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    return np.array([[-y22 / y21, -1 / y21], [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]]).transpose(2, 0, 1)


def strips(arm, omega):
    """An rppd arm as a cascade of strips, each with its end capacitance at both ends."""
    end = shunt(1j * omega * arm.end_farads * arm.parallel)
    total = np.eye(2, dtype=complex)[None].repeat(len(omega), axis=0)
    for _ in range(arm.series):
        total = total @ end @ series(arm.ohms / arm.series + 0 * omega) @ end
    return total


def terminated(abcd, y_across, y_end):
    """Admittance into port 1 of an arm with y_across bridging its ports and port 2 loaded by y_end."""
    y = to_y(abcd)
    y11, y12, y21, y22 = y[:, 0, 0] + y_across, y[:, 0, 1] - y_across, y[:, 1, 0] - y_across, y[:, 1, 1] + y_across
    return y11 - y12 * y21 / (y22 + y_end)


def ladder(section, frequency, engaged):
    """The section as a ladder cascade, with the bypass switch added as a parallel two-port."""
    omega = 2 * math.pi * frequency
    arms = section.arms()
    cj_series = 1j * omega * DEVICE.cj_f_per_um * section.series_um
    cj_shunt = 1j * omega * DEVICE.cj_f_per_um * section.shunt_um
    wire = 1j * omega * sizer.WIRE_F
    if engaged:
        shunt_switch = 1 / (DEVICE.ron_ohm_um / section.shunt_um) + cj_shunt
        bypass = 1j * omega * DEVICE.coff_f_per_um * section.series_um
    else:
        shunt_switch = 1j * omega * DEVICE.coff_f_per_um * section.shunt_um + cj_shunt
        bypass = section.series_um / DEVICE.ron_ohm_um * np.ones_like(omega, complex)
    if section.form == "shunt":
        # no series path, so the ladder is the arm alone and the wire is split over the two ends
        leg = terminated(strips(arms["r2"], omega), 1j * omega * section.extra, shunt_switch)
        return shunt(leg), wire / 2
    if section.form == "T":
        phase = 1j * omega * section.extra
        leg = terminated(strips(arms["r2"], omega), phase, shunt_switch) + wire
        body = strips(arms["r1"], omega) @ shunt(leg) @ strips(arms["r1"], omega)
    else:
        leg = terminated(strips(arms["r1"], omega), 0, shunt_switch)
        coil = sizer.coil_resistance(section.extra) + 1j * omega * section.extra
        winding, substrate = sizer.coil_capacitance(section.extra)
        coil = 1 / (1 / coil + 1j * omega * winding)
        ends = shunt(1j * omega * substrate / 2)
        body = shunt(leg) @ strips(arms["r2"], omega) @ shunt(wire) @ ends @ series(coil) @ ends @ shunt(leg)
    y = to_y(body) + np.array([[bypass, -bypass], [-bypass, bypass]]).transpose(2, 0, 1)
    return to_abcd(y), cj_series + wire


def section_s21(section, frequency, engaged, load=sizer.Z0):
    abcd, edge = ladder(section, frequency, engaged)
    abcd = shunt(edge) @ abcd @ shunt(edge)
    return cascade_s21(abcd, load)


def cascade_s21(abcd, load):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 * load / (a * load + b + sizer.Z0 * (c * load + d))


@pytest.fixture(scope="module")
def alone():
    return sizer.sections(DEVICE)


# ---------------------------------------------------------------- weights and phase
def test_each_weight_within_0p01_db(alone):
    frequency = np.array([sizer.F_WEIGHT])
    for weight, section in alone.items():
        ratio = section_s21(section, frequency, True) / section_s21(section, frequency, False)
        assert -20 * math.log10(abs(ratio[0])) == pytest.approx(weight, abs=0.01), section.name


def test_relative_phase_within_1_deg_over_band(alone):
    for weight, section in alone.items():
        ratio = section_s21(section, BAND, True) / section_s21(section, BAND, False)
        assert np.abs(np.degrees(np.angle(ratio))).max() < 1.0, section.name


def test_chain_into_capacitive_load_matches_cascade(alone):
    # 50 Ohm in parallel with 300 fF, about the driver's input at 2.4 GHz
    frequency = np.array([sizer.F_WEIGHT])
    load = 1 / (1 / sizer.Z0 + 1j * 2 * math.pi * frequency * 300e-15)
    found = sizer.chain_states(alone, frequency, DEVICE, load)
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        total = np.eye(2, dtype=complex)[None]
        for weight in sizer.ORDER:
            engaged = bool(code >> sizer.BITS.index(weight) & 1)
            abcd, edge = ladder(alone[weight], frequency, engaged)
            total = total @ shunt(edge) @ abcd @ shunt(edge)
        expected = cascade_s21(total, load)
        assert 20 * math.log10(abs(found[code, 0] / expected[0])) == pytest.approx(0, abs=0.01), code


def test_capacitive_load_moves_the_weights(alone):
    frequency = np.array([4e9])
    load = 1 / (1 / sizer.Z0 + 1j * 2 * math.pi * frequency * 300e-15)
    plain = sizer.chain_states(alone, frequency, DEVICE)
    loaded = sizer.chain_states(alone, frequency, DEVICE, load)
    moved = 20 * np.log10(np.abs(plain[0] / plain[32])) - 20 * np.log10(np.abs(loaded[0] / loaded[32]))
    assert abs(moved[0]) > 0.01


# ---------------------------------------------------------------- RMS error
def test_rms_error_known_answer():
    codes = np.arange(64)[:, None]
    s21 = 10 ** (-(0.5 * codes + 0.1 * (codes > 0)) / 20) * np.exp(1j * np.radians(2.0) * (codes > 0))
    amplitude, phase = sizer.rms_errors(s21 * np.ones((1, 3)))
    assert amplitude == pytest.approx([0.1] * 3, abs=1e-9)
    assert phase == pytest.approx([2.0] * 3, abs=1e-9)


def test_rms_error_sign_of_one_heavy_bit():
    codes = np.arange(64)
    attenuation = 0.5 * codes + 0.4 * (codes >> 5 & 1)
    amplitude, _ = sizer.rms_errors(10 ** (-attenuation[:, None] / 20))
    assert amplitude[0] == pytest.approx(math.sqrt(32 * 0.16 / 63), rel=1e-9)


# ---------------------------------------------------------------- worst case and inputs
def test_middle_switch_in_both_orders():
    low = {"ron_ohm_um": 600.0, "coff_f_per_um": 0.2e-15, "cj_off_f_per_um": 0.3e-15}
    high = {"ron_ohm_um": 900.0, "coff_f_per_um": 0.2e-15, "cj_off_f_per_um": 0.3e-15}
    for table in ({"tt": low, "ss_hot": high}, {"tt": high, "ss_hot": low}):
        assert sizer.middle_switch(table).ron_ohm_um == pytest.approx(750.0)


def test_switch_table_missing_corner(tmp_path):
    path = tmp_path / "switch.json"
    path.write_text(json.dumps({"tt": sizer.SWITCH_DEFAULT["tt"]}))
    with pytest.raises(ValueError, match="ss_hot"):
        sizer.load_switch(path)


def test_switch_table_garbled(tmp_path):
    path = tmp_path / "switch.json"
    path.write_text("{ tt: ron")
    with pytest.raises(ValueError):
        sizer.load_switch(path)


def test_driver_file_garbled(tmp_path):
    path = tmp_path / "driver.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.2 zero\n")
    with pytest.raises(Exception, match="driver.s2p"):
        sizer.driver_impedance(path, BAND)


def test_rppd_strip_round_trip():
    width = 6.0
    length = sizer.rppd_length(138.0, width)
    assert sizer.rppd_ohms(width, length) == pytest.approx(138.0, rel=1e-9)
    arm = sizer.parallel_arm(5.61, 0.5)
    assert sizer.rppd_ohms(arm.width_um, arm.length_um) / arm.parallel == pytest.approx(5.61, rel=1e-6)
    assert arm.length_um == pytest.approx(0.5, rel=1e-6)


# ---------------------------------------------------------------- sheet corner
# Near-ideal switches and coil, so the 16 dB Pi is its resistors alone.
IDEAL = sizer.Switch(1e-3, 1e-24, 0.0)


def resistive_pi_db(r1, r2):
    abcd = shunt(np.array([1 / r1 + 0j])) @ series(np.array([r2 + 0j])) @ shunt(np.array([1 / r1 + 0j]))
    return -20 * math.log10(abs(cascade_s21(abcd, sizer.Z0)[0]))


def known_shift(section):
    """Weight at the wcs sheet minus bcs, with only the arm bodies following the sheet."""
    arms = section.arms()
    found = []
    for sheet in (sizer.RPPD_SHEET_WCS, sizer.RPPD_SHEET_BCS):
        values = [arm.head_ohms + (arm.ohms - arm.head_ohms) * sheet / sizer.RPPD_SHEET for arm in (arms["r1"], arms["r2"])]
        found.append(resistive_pi_db(*values))
    return found[0] - found[1]


def matched_pi16(r2_strips):
    r1, r2 = sizer.ideal_pi(16.0)
    return sizer.Section(16.0, "Pi", 240.0, 115.0, r1, r2, 1e-15, width_um=6.0, r2_strips=r2_strips)


def test_sheet_shift_of_single_strips_fails():
    # Heads are 17 % of R1 and 8 % of R2, so R2 follows the sheet harder.
    section = matched_pi16(1)
    assert known_shift(section) == pytest.approx(0.116, abs=0.005)
    assert sizer.sheet_shift(section, IDEAL) == pytest.approx(known_shift(section), abs=0.01)
    assert not sizer.sheet_robust(section, IDEAL)


def test_sheet_shift_of_near_equal_head_shares_passes():
    # Two series strips put 15 % of R2 in heads against 17 % of R1.
    section = matched_pi16(2)
    assert known_shift(section) == pytest.approx(0.020, abs=0.005)
    assert sizer.sheet_shift(section, IDEAL) == pytest.approx(known_shift(section), abs=0.01)
    assert sizer.sheet_robust(section, IDEAL)


def test_heads_follow_their_own_temperature_coefficient():
    arm = sizer.Arm(100.0, 5.0)
    cold = dataclasses.replace(DEVICE, temperature=-40.0)
    body = (arm.ohms - arm.head_ohms) * cold.body_scale
    assert arm.head_ohms == pytest.approx(14.0)
    assert body + arm.head_ohms * cold.head_scale == pytest.approx(86.0 * (1 - 170e-6 * 67 + 0.4e-6 * 67 ** 2)
                                                                   + 14.0 * (1 + 950e-6 * 67), rel=1e-9)


# ---------------------------------------------------------------- held Ron
def test_replica_scale_known_answer():
    # 4 um strip of 110 Ohm: 17.5 Ohm of heads, 92.5 Ohm of body
    assert sizer.replica_scale(sizer.RPPD_SHEET, 27.0) == pytest.approx(1.0)
    assert sizer.replica_scale(sizer.RPPD_SHEET_BCS, 27.0) == pytest.approx((92.5 * 0.9 + 17.5) / 110.0, rel=1e-9)


def test_held_ron_falls_back_to_full_drive():
    reachable = {"ron_ohm_um": 900.0}
    unreachable = {"ron_ohm_um": 1300.0}
    assert sizer.held_ron(reachable, sizer.RPPD_SHEET, 27.0) == pytest.approx(1100.0)
    assert sizer.held_ron(unreachable, sizer.RPPD_SHEET, 27.0) == pytest.approx(1300.0)


def test_held_switch_follows_the_sheet():
    held = sizer.nominal_switch(sizer.SWITCH_DEFAULT)
    moved = held.at_sheet(sizer.RPPD_SHEET_WCS)
    assert moved.ron_ohm_um == pytest.approx(1100.0 * sizer.replica_scale(sizer.RPPD_SHEET_WCS, 27.0))
    unheld = dataclasses.replace(held, held=False)
    assert unheld.at_sheet(sizer.RPPD_SHEET_WCS).ron_ohm_um == pytest.approx(1100.0)


# ---------------------------------------------------------------- extracted wire
CASES = Path(__file__).parent / "cases" / "sizer"


def test_extracted_wire_known_answer():
    nets = sizer.net_capacitance(CASES / "att_chain_small.spice")
    assert nets["n8"] == pytest.approx(10e-15, rel=1e-6)
    assert nets["xt2_drain"] == pytest.approx(1.5e-15, rel=1e-6)
    assert nets["rfout"] == pytest.approx(8e-15, rel=1e-6)
    assert "n2" not in nets
    wire = sizer.section_wire(nets)
    assert wire[8.0]["in"] == pytest.approx(6e-15, rel=1e-6)
    assert wire[8.0]["out"] == pytest.approx(5e-15, rel=1e-6)
    assert wire[2.0]["in"] == pytest.approx(5e-15, rel=1e-6)
    assert wire[2.0]["mid"] == pytest.approx(2e-15, rel=1e-6)
    assert wire[16.0]["draina"] == pytest.approx(3.5e-15, rel=1e-6)
    assert wire[16.0]["lc"] == pytest.approx(4.5e-15, rel=1e-6)
    assert wire[16.0]["in"] == pytest.approx(1e-15, rel=1e-6)
    assert wire[16.0]["drainb"] == 0.0
    # rfout holds the 4 dB T's output and both ends of each shunt section
    assert wire[4.0]["out"] == pytest.approx(1.6e-15, rel=1e-6)
    assert wire[0.5]["in"] == pytest.approx(1.6e-15, rel=1e-6)
    assert wire[0.5]["out"] == pytest.approx(1.6e-15, rel=1e-6)
    assert "mid" not in wire[1.0]


def test_extracted_wire_replaces_the_estimate():
    wire = sizer.section_wire(sizer.net_capacitance(CASES / "att_chain_small.spice"))
    alone = {bit: sizer.new_section(bit) for bit in sizer.BITS}
    for bit, section in alone.items():
        r1, r2 = (sizer.ideal_t if section.form == "T" else sizer.ideal_pi)(bit)
        alone[bit] = dataclasses.replace(section, r1=r1, r2=r2, extra=1e-9 if section.form == "Pi" else 0.0)
    frequency = np.array([4e9])
    estimate = sizer.chain_states(alone, frequency, DEVICE)
    bare = sizer.chain_states(alone, frequency, DEVICE, wire={bit: dict.fromkeys(wire[bit], 0.0) for bit in wire})
    extracted = sizer.chain_states(alone, frequency, DEVICE, wire=wire)
    assert abs(extracted[0, 0]) != pytest.approx(abs(estimate[0, 0]), rel=1e-6)
    assert abs(bare[0, 0]) > abs(extracted[0, 0])


def test_extracted_netlist_without_chain_fails():
    with pytest.raises(ValueError, match="att_chain"):
        sizer.net_capacitance(CASES / "no_chain.spice")


# ---------------------------------------------------------------- committed cells
def test_committed_cells_read_back():
    given = sizer.committed_sections(Path(__file__).parent.parent / "cells")
    assert given[2.0].r1 == pytest.approx(8.60, abs=0.01)
    assert given[2.0].arms()["r1"].parallel == 3
    assert given[1.0].form == "shunt"
    assert given[1.0].series_um == 0.0
    assert given[1.0].shunt_um == pytest.approx(10.0)
    assert given[1.0].r2 == pytest.approx(sizer.rppd_ohms(2.2, 0.555), rel=1e-9)
    assert given[1.0].extra == pytest.approx(60.07e-15, rel=1e-3)
    assert given[8.0].r1 == pytest.approx(126.9, abs=0.1)
    assert given[8.0].r1_strips == 2
    assert given[16.0].r2_strips == 4
    assert given[16.0].extra == pytest.approx(2.944e-9)


# ---------------------------------------------------------------- shunt sections
def test_shunt_section_is_its_arm_alone(alone):
    section = alone[1.0]
    assert section.form == "shunt"
    omega = 2 * math.pi * BAND
    # with a wire dictionary the extraction carries the strip capacitance
    arm = section.arms()["r2"]
    leg = terminated(series(arm.ohms + 0 * omega), 1j * omega * section.extra,
                     1 / (DEVICE.ron_ohm_um / section.shunt_um) + 1j * omega * DEVICE.cj_f_per_um * section.shunt_um)
    found = sizer.section_abcd(section, BAND, True, DEVICE, {"in": 0.0, "out": 0.0, "drain": 0.0})
    assert found[:, 0, 1] == pytest.approx(np.zeros_like(BAND), abs=1e-12)
    assert found[:, 1, 0] == pytest.approx(leg, rel=1e-9)


def test_shunt_weight_from_the_ideal_arm():
    # 421.9 Ohm across a line between 50 Ohm ports is 0.5 dB
    _, r2 = sizer.ideal_shunt(0.5)
    assert r2 == pytest.approx(421.9, abs=0.1)
    assert -20 * math.log10(abs(cascade_s21(shunt(np.array([1 / r2 + 0j])), sizer.Z0)[0])) == pytest.approx(0.5, abs=1e-9)


# ---------------------------------------------------------------- source match
def test_reflection_distance_known_answers():
    assert sizer.reflection_distance(0.0, 0.3j) == pytest.approx(0.3)
    assert sizer.reflection_distance(0.4 - 0.2j, 0.4 - 0.2j) == pytest.approx(0.0)
    # symmetric, and 1 against any other point of the unit circle
    assert sizer.reflection_distance(0.2, -0.5j) == pytest.approx(sizer.reflection_distance(-0.5j, 0.2))
    assert sizer.reflection_distance(1.0, 0.3 + 0.1j) == pytest.approx(1.0)


def test_reflection_distance_unchanged_by_a_lossless_network():
    # a series reactance of 30 Ohm ahead of two loads
    loads = np.array([35 - 12j, 80 + 25j])
    before = (loads - sizer.Z0) / (loads + sizer.Z0)
    moved = loads + 30j
    after = (moved - sizer.Z0) / (moved + sizer.Z0)
    assert sizer.reflection_distance(*after) == pytest.approx(sizer.reflection_distance(*before), rel=1e-9)
    assert abs(after[0] - after[1]) != pytest.approx(abs(before[0] - before[1]), rel=1e-3)


def test_reference_resistance_adds_the_bypass_path(alone):
    chain = {bit: dataclasses.replace(section) for bit, section in alone.items()}
    expected = sum(DEVICE.ron_ohm_um / section.series_um for section in chain.values() if section.form != "shunt")
    for section in chain.values():
        if section.form == "T":
            # two series arms in parallel with the bypass switch
            arms = 2 * section.arms()["r1"].ohms
            bypass = DEVICE.ron_ohm_um / section.series_um
            expected += arms * bypass / (arms + bypass) - bypass
        elif section.form == "Pi":
            path = section.r2 + sizer.coil_resistance(section.extra)
            bypass = DEVICE.ron_ohm_um / section.series_um
            expected += path * bypass / (path + bypass) - bypass
    assert sizer.reference_resistance(chain, DEVICE) == pytest.approx(expected, rel=1e-3)


def test_coil_capacitance_of_the_largest_coil():
    # a 2.93 nH spiral of 10 um TopMetal2 has about 2 mm of track, and
    # about 190 fF to substrate by the kit's extraction figures
    winding, substrate = sizer.coil_capacitance(2.93e-9, 10.0)
    assert substrate == pytest.approx(190e-15, rel=0.05)
    assert 5e-15 < winding < 20e-15
    assert sizer.coil_resistance(1e-9, 10.0) == pytest.approx(2 * math.pi * 2.4e9 * 1e-9 / 10)


def test_phase_coil_as_the_channel_simulates_it():
    # cells/coil.sp at l=2.35n w=3u, as ngspice expands it
    winding, substrate = sizer.coil_capacitance(2.35e-9, 3.0)
    assert substrate == pytest.approx(2 * 47.834e-15, rel=1e-3)
    assert winding == pytest.approx(3.0458e-15, rel=1e-3)
    assert sizer.coil_resistance(2.35e-9, 3.0) == pytest.approx(8.9984, rel=1e-3)
