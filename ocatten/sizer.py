# ----------------------------------------------------------------------------
# sizer.py  attenuator section values from the T and Pi equations
# ----------------------------------------------------------------------------
"""Solves the six sections of the step attenuator.

Each section starts from the ideal switched T or Pi equations with Z0 = 50 Ohm
and is then solved again with the switches, resistor heads, wire loads and
the coil's series resistance in place: the weight and the match at 2.4 GHz,
and the insertion phase of both states equal near 3 GHz (coil or phase
capacitor). Switch capacitances per micron come from the kit bench, and Ron
is the value that the replica loop holds."""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

Z0 = 50.0
F_WEIGHT = 2.4e9
F_PHASE = 3.0e9
COIL_Q = 10.0
COIL_Q_FREQUENCY = 2.4e9
# spiral of TopMetal2 at a 2 um gap, as cells/coil.sp estimates it
COIL_TRACK_M = 0.985e-3
COIL_TRACK_POWER = 0.668
COIL_TRACK_WIDTH_POWER = 0.226
COIL_TURNS = 3.12
COIL_TURNS_POWER = 0.352
COIL_TURNS_WIDTH_POWER = -0.252
COIL_RESISTANCE_WIDTH_POWER = -0.774
COIL_CROSSING_F_M2 = 12.97e-6
COIL_SIDEWALL_F_M = 58.4e-12
COIL_AREA_F_M2 = 3.233e-6
COIL_EDGE_F_M = 62.35e-12
COIL_REFERENCE_W_UM = 10.0
# The Pi coils sit in series with R2, so their Q hardly matters, and a 3 um
# track carries about 40 % less substrate capacitance than a 10 um one.
PHASE_COIL_W_UM = 3.0
ORDER = (8.0, 2.0, 16.0, 4.0, 1.0, 0.5)
BITS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)

# ---------------------------------------------------------------- kit figures
# rppd: the body follows the sheet corner, the heads (one at each end) stay
# fixed and have their own temperature coefficient.
RPPD_SHEET = 260.0
RPPD_SHEET_BCS = 234.0
RPPD_SHEET_WCS = 286.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_WEFF_DELTA_UM = 0.006
RPPD_BODY_TC1 = 170e-6
RPPD_BODY_TC2 = 0.4e-6
RPPD_HEAD_TC1 = -950e-6
RPPD_LHEAD_UM = 0.86
RPPD_AREA_F_UM2 = 90e-18
RPPD_EDGE_F_UM = 25e-18
RPPD_SIGMA_PCT_UM = 1.5
WIRE_F = 4e-15
SHEET_LIMIT_DB = 0.05

# Typical switch figures, replaced by the kit bench's table when it is given.
SWITCH_DEFAULT = {
    "tt":     {"ron_ohm_um": 650.3, "coff_f_per_um": 0.183e-15, "cj_off_f_per_um": 0.269e-15},
    "ss_hot": {"ron_ohm_um": 906.0, "coff_f_per_um": 0.175e-15, "cj_off_f_per_um": 0.296e-15},
}


@dataclasses.dataclass
class Switch:
    """sg13_lv_nmos switch reduced to per-micron figures, with the passive corner it sits in."""

    ron_ohm_um: float
    coff_f_per_um: float
    cj_f_per_um: float
    sheet: float = RPPD_SHEET
    temperature: float = 27.0
    c_scale: float = 1.0
    held: bool = False

    def scaled(self, ron_factor):
        return dataclasses.replace(self, ron_ohm_um=self.ron_ohm_um * ron_factor)

    def at_sheet(self, sheet):
        """The same switch on another sheet, its Ron moving with the replica strip when held."""
        ron = self.ron_ohm_um
        if self.held:
            ron *= replica_scale(sheet, self.temperature) / replica_scale(self.sheet, self.temperature)
        return dataclasses.replace(self, sheet=sheet, ron_ohm_um=ron)

    @property
    def body_scale(self):
        rise = self.temperature - 27.0
        return self.sheet / RPPD_SHEET * (1 + RPPD_BODY_TC1 * rise + RPPD_BODY_TC2 * rise * rise)

    @property
    def head_scale(self):
        return 1 + RPPD_HEAD_TC1 * (self.temperature - 27.0)


# Passive corners of the PDK: rppd sheet and MIM density.
PASSIVE = {"typ": (RPPD_SHEET, 1.0), "wcs": (RPPD_SHEET_WCS, 1.1), "bcs": (RPPD_SHEET_BCS, 0.9)}

# ---------------------------------------------------------------- held Ron
# The replica loop sets the gate drivers' high level so that Ron x W follows
# one rppd strip (heads included). Where full drive cannot reach the target,
# Ron is the kit's own at full drive. The off gate stays at 0 V, so Coff and
# the junctions are the kit bench's.
RON_HELD_OHM_UM = 1100.0
RON_REPLICA_W_UM = 4.0
RON_REPLICA_OHM = 110.0
RON_LOOP_RESIDUAL = 0.05
RON_UNHELD = (0.7, 1.5)


def replica_scale(sheet, temperature):
    """The replica strip's resistance against its own at the typical sheet and 27 C."""
    head = 2 * RPPD_HEAD_OHM_UM / RON_REPLICA_W_UM
    probe = Switch(0.0, 0.0, 0.0, sheet=sheet, temperature=temperature)
    return ((RON_REPLICA_OHM - head) * probe.body_scale + head * probe.head_scale) / RON_REPLICA_OHM


def held_ron(row, sheet, temperature, target=RON_HELD_OHM_UM):
    return max(target * replica_scale(sheet, temperature), row["ron_ohm_um"])


def at_corner(device, corner, row, held=True):
    """The nominal switch with one corner's Ron, passives and temperature."""
    from .kitbench import CORNERS
    _, passive, temperature, _ = CORNERS[corner]
    sheet, capacitor = PASSIVE[passive]
    ron = held_ron(row, sheet, temperature) if held else row["ron_ohm_um"]
    return dataclasses.replace(device, ron_ohm_um=ron, coff_f_per_um=row["coff_f_per_um"],
                               cj_f_per_um=row["cj_off_f_per_um"], sheet=sheet, temperature=temperature,
                               c_scale=capacitor, held=held)


def nominal_switch(table):
    """Switch at the held Ron with the corners' mean capacitances, at the typical sheet."""
    rows = list(table.values())
    return Switch(RON_HELD_OHM_UM,
                  float(np.mean([row["coff_f_per_um"] for row in rows])),
                  float(np.mean([row["cj_off_f_per_um"] for row in rows])), held=True)


def middle_switch(table):
    """Switch at the middle of the corner spread of the kit's Ron, for an unheld switch."""
    rows = list(table.values())
    ron = [row["ron_ohm_um"] for row in rows]
    return dataclasses.replace(nominal_switch(table), ron_ohm_um=0.5 * (min(ron) + max(ron)), held=False)


# ---------------------------------------------------------------- ideal sections
def ideal_t(weight_db):
    k = 10 ** (weight_db / 20)
    return Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k * k - 1)


def ideal_pi(weight_db):
    k = 10 ** (weight_db / 20)
    return Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)


def ideal_shunt(weight_db):
    """Shunt arm across a line between two Z0 ports, with no R1."""
    k = 10 ** (weight_db / 20)
    return 0.0, Z0 / (2 * (k - 1))


# ---------------------------------------------------------------- nodal two-port
class Network:
    """Admittance stamps on numbered nodes. Node 0 is ground, 1 and 2 the ports."""

    SPARE = 24

    def __init__(self, nodes, frequency):
        self.omega = 2 * math.pi * np.atleast_1d(frequency)
        self.count = nodes + 1
        self.y = np.zeros((len(self.omega), self.count + self.SPARE, self.count + self.SPARE), complex)

    def node(self):
        self.count += 1
        return self.count - 1

    def admittance(self, a, b, value):
        value = np.broadcast_to(value, self.omega.shape)
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self.y[:, i, j] += sign * value

    def resistor(self, a, b, ohms):
        self.admittance(a, b, 1 / ohms)

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * self.omega * farads)

    def inductor(self, a, b, henries, ohms):
        self.admittance(a, b, 1 / (ohms + 1j * self.omega * henries))

    def rppd(self, a, b, arm, device, stamp=True):
        """An arm of series strips (each of parallel copies): body on the sheet corner, heads fixed.

        The kit's end capacitance is stamped unless an extracted netlist,
        which counts each strip's capacitance once, gives it instead.
        """
        ohms = (arm.ohms - arm.head_ohms) * device.body_scale + arm.head_ohms * device.head_scale
        ends = [a] + [self.node() for _ in range(arm.series - 1)] + [b]
        for first, second in zip(ends, ends[1:]):
            self.resistor(first, second, ohms / arm.series)
            for node in (first, second):
                if stamp:
                    self.capacitor(node, 0, arm.parallel * arm.end_farads)

    def switch(self, drain, source, width_um, on, device):
        if on:
            self.resistor(drain, source, device.ron_ohm_um / width_um)
        else:
            self.capacitor(drain, source, device.coff_f_per_um * width_um)
        for node in (drain, source):
            self.capacitor(node, 0, device.cj_f_per_um * width_um)

    def two_port(self):
        """Y of ports 1 and 2 with every inner node eliminated."""
        full = self.y[:, 1:self.count, 1:self.count]
        ports, inner = [0, 1], list(range(2, full.shape[1]))
        if not inner:
            return full[:, :2, :2]
        a = full[:, :2, :2]
        b = full[:, :2][:, :, inner]
        c = full[:, inner][:, :, :2]
        d = full[:, inner][:, :, inner]
        return a - b @ np.linalg.solve(d, c)


def s_from_abcd(abcd, z_load=Z0):
    """S21 and S11 into a given load, with the source at Z0."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    z_load = np.asarray(z_load, complex)
    z_in = (a * z_load + b) / (c * z_load + d)
    s21 = 2 * z_load / (a * z_load + b + Z0 * (c * z_load + d))
    return s21, (z_in - Z0) / (z_in + Z0)


def s_from_y(y, z_source=Z0, z_load=Z0):
    """S21 and S11 into a given load, with the source at Z0: via the loaded voltage gain."""
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    y_load = 1 / np.asarray(z_load, complex)
    gain = -y21 / (y22 + y_load)
    y_in = y11 - y12 * y21 / (y22 + y_load)
    z_in = 1 / y_in
    s11 = (z_in - z_source) / (z_in + z_source)
    # Voltage across the load over half the source EMF: S21 when the load is Z0.
    s21 = gain * 2 * z_in / (z_in + z_source)
    return s21, s11


# ---------------------------------------------------------------- resistor arms
@dataclasses.dataclass(frozen=True)
class Arm:
    """One resistor of a section: series strips, each of parallel copies, all of one width."""

    ohms: float
    width_um: float
    series: int = 1
    parallel: int = 1

    @property
    def head_ohms(self):
        return self.series * 2 * RPPD_HEAD_OHM_UM / self.width_um / self.parallel

    @property
    def strip_ohms(self):
        return self.ohms * self.parallel / self.series

    @property
    def length_um(self):
        return rppd_length(self.strip_ohms, self.width_um)

    @property
    def end_farads(self):
        """Capacitance at each end of one strip, as the kit's model puts it."""
        length = max(self.length_um, 0.0) + RPPD_LHEAD_UM
        return RPPD_AREA_F_UM2 * 0.5 * length * self.width_um + RPPD_EDGE_F_UM * (length + self.width_um)


def rppd_ohms(width_um, length_um):
    return RPPD_SHEET * length_um / (width_um + RPPD_WEFF_DELTA_UM) + 2 * RPPD_HEAD_OHM_UM / width_um


def rppd_length(ohms, width_um):
    """Length of one rppd strip of the given width, heads included."""
    body = ohms - 2 * RPPD_HEAD_OHM_UM / width_um
    return body * (width_um + RPPD_WEFF_DELTA_UM) / RPPD_SHEET


def parallel_arm(ohms, length_um):
    """Equal strips of one length in parallel, each no wider than STRIP_MAX_W_UM."""
    count = max(1, math.ceil(rppd_ohms(STRIP_MAX_W_UM, length_um) / ohms))
    width = STRIP_MAX_W_UM
    for _ in range(60):
        width = (RPPD_SHEET * length_um * width / (width + RPPD_WEFF_DELTA_UM) + 2 * RPPD_HEAD_OHM_UM) / (count * ohms)
    return Arm(ohms, width, 1, count)


# ---------------------------------------------------------------- sections
@dataclasses.dataclass
class Section:
    weight_db: float
    form: str
    series_um: float
    shunt_um: float
    r1: float = 0.0
    r2: float = 0.0
    extra: float = 0.0  # phase capacitor (T, shunt) or coil inductance (Pi)
    width_um: float = 2.0  # every strip (Pi), the shunt arm (T, shunt)
    r1_strips: int = 1  # series strips of the Pi shunt arms
    r2_strips: int = 1
    t_length_um: float = 0.5  # T series strips

    @property
    def name(self):
        prefix = {"T": "t", "Pi": "pi", "shunt": "s"}[self.form]
        return f"{prefix}{self.weight_db:g}".replace(".", "p")

    def arms(self):
        if self.form == "shunt":
            return {"r2": Arm(self.r2, self.width_um, self.r2_strips)}
        if self.form == "T":
            r1 = parallel_arm(self.r1, self.t_length_um)
        else:
            r1 = Arm(self.r1, self.width_um, self.r1_strips)
        return {"r1": r1, "r2": Arm(self.r2, self.width_um, self.r2_strips)}

    def y(self, frequency, engaged, device, wire=None):
        stamp = not wire
        wire = wire or {}
        arms = self.arms()
        if self.form == "shunt":
            # line 1, spare port 2, drain 3, with in and out both on the line
            net = Network(3, frequency)
            net.rppd(1, 3, arms["r2"], device, stamp)
            if self.extra:
                net.capacitor(1, 3, self.extra * device.c_scale)
            net.switch(3, 0, self.shunt_um, engaged, device)
            for name, node in (("in", 1), ("out", 1), ("drain", 3)):
                farads = wire.get(name, WIRE_F / 2 if name != "drain" else 0.0)
                if farads:
                    net.capacitor(node, 0, farads)
            return net.two_port()
        if self.form == "T":
            # in 1, out 2, middle 3, shunt drain 4
            net = Network(4, frequency)
            net.rppd(1, 3, arms["r1"], device, stamp)
            net.rppd(3, 2, arms["r1"], device, stamp)
            net.rppd(3, 4, arms["r2"], device, stamp)
            if self.extra:
                net.capacitor(3, 4, self.extra * device.c_scale)
            net.switch(1, 2, self.series_um, not engaged, device)
            net.switch(4, 0, self.shunt_um, engaged, device)
            nodes = {"in": 1, "out": 2, "mid": 3, "drain": 4}
        else:
            # in 1, out 2, coil end 3, shunt drains 4 and 5
            net = Network(5, frequency)
            net.rppd(1, 4, arms["r1"], device, stamp)
            net.rppd(2, 5, arms["r1"], device, stamp)
            net.switch(4, 0, self.shunt_um, engaged, device)
            net.switch(5, 0, self.shunt_um, engaged, device)
            net.rppd(1, 3, arms["r2"], device, stamp)
            net.inductor(3, 2, self.extra, coil_resistance(self.extra))
            winding, substrate = coil_capacitance(self.extra)
            net.capacitor(3, 2, winding)
            net.capacitor(3, 0, substrate / 2)
            net.capacitor(2, 0, substrate / 2)
            net.switch(1, 2, self.series_um, not engaged, device)
            nodes = {"in": 1, "out": 2, "lc": 3, "draina": 4, "drainb": 5}
        for name, node in nodes.items():
            farads = wire.get(name, WIRE_F if name in ("in", "out", "mid", "lc") else 0.0)
            if farads:
                net.capacitor(node, 0, farads)
        return net.two_port()


def section_abcd(section, frequency, engaged, device, wire=None):
    """ABCD of a section. A shunt section's Y has no series part, so it is built from its input admittance."""
    y = section.y(frequency, engaged, device, wire)
    if section.form != "shunt":
        return abcd_from_y(y)
    abcd = np.zeros_like(y)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1.0
    abcd[:, 1, 0] = y[:, 0, 0]
    return abcd


def coil_resistance(henries, width_um=PHASE_COIL_W_UM):
    """Q of 10 at 2.4 GHz for a 10 um track, more squares for a narrower one."""
    narrow = (width_um / COIL_REFERENCE_W_UM) ** COIL_RESISTANCE_WIDTH_POWER
    return 2 * math.pi * COIL_Q_FREQUENCY * henries / COIL_Q * narrow


def coil_capacitance(henries, width_um=PHASE_COIL_W_UM):
    """Winding and total substrate capacitance of the spiral in cells/coil.sp."""
    scale = henries / 1e-9
    ratio = width_um / COIL_REFERENCE_W_UM
    width = width_um * 1e-6
    track = COIL_TRACK_M * scale ** COIL_TRACK_POWER * ratio ** COIL_TRACK_WIDTH_POWER
    turns = COIL_TURNS * scale ** COIL_TURNS_POWER * ratio ** COIL_TURNS_WIDTH_POWER
    winding = turns * COIL_CROSSING_F_M2 * width ** 2 + COIL_SIDEWALL_F_M * track / turns ** 2
    return winding, (COIL_AREA_F_M2 * width + COIL_EDGE_F_M) * track


def relative(section, frequency, device, z_load=Z0):
    """Attenuation in dB and phase in degrees of the engaged state against the reference state."""
    s21_ref, _ = s_from_abcd(section_abcd(section, frequency, False, device), z_load)
    s21_att, s11_att = s_from_abcd(section_abcd(section, frequency, True, device), z_load)
    ratio = s21_att / s21_ref
    return -20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio)), s11_att


def solve(section, device):
    """Weight and match at 2.4 GHz, and equal phase near 3 GHz where the section has a phase element."""
    if section.form == "shunt":
        return solve_shunt(section, device)
    if section.form == "T":
        r1, r2 = ideal_t(section.weight_db)
    else:
        r1, r2 = ideal_pi(section.weight_db)
    phased = section.form == "Pi" or section.weight_db in PHASE_CAP_BITS
    start = [r1, r2] + ([section.extra or (1e-9 if section.form == "Pi" else 20e-15)] if phased else [])
    scale = np.array([r1, r2] + ([1e-9 if section.form == "Pi" else 1e-13] if phased else []))

    def residuals(x):
        values = x * scale
        trial = dataclasses.replace(section, r1=values[0], r2=values[1], extra=values[2] if phased else 0.0)
        weight, _, s11 = relative(trial, F_WEIGHT, device)
        found = [(weight[0] - section.weight_db) * 100, abs(s11[0]) * 10]
        if phased:
            _, phase, _ = relative(trial, F_PHASE, device)
            found.append(phase[0] / 2)
        return found

    fit = least_squares(residuals, np.array(start) / scale, bounds=(1e-3, 1e3), xtol=1e-12, ftol=1e-12)
    values = fit.x * scale
    return dataclasses.replace(section, r1=values[0], r2=values[1], extra=values[2] if phased else 0.0)


def solve_shunt(section, device):
    """Weight at 2.4 GHz and equal phase near 3 GHz. A lone shunt arm cannot be matched."""
    _, r2 = ideal_shunt(section.weight_db)
    r2 = max(r2 - device.ron_ohm_um / section.shunt_um, 0.2 * r2)
    scale = np.array([r2, 1e-13])

    def residuals(x):
        trial = dataclasses.replace(section, r1=0.0, r2=x[0] * scale[0], extra=x[1] * scale[1])
        weight = relative(trial, F_WEIGHT, device)[0]
        phase = relative(trial, F_PHASE, device)[1]
        return [(weight[0] - section.weight_db) * 100, phase[0] / 2]

    fit = least_squares(residuals, [1.0, 0.2], bounds=(1e-3, 1e3), xtol=1e-12, ftol=1e-12)
    return dataclasses.replace(section, r1=0.0, r2=fit.x[0] * scale[0], extra=fit.x[1] * scale[1])


# ---------------------------------------------------------------- switch sizes
# Bypass widths trade reference loss against the junctions that load the
# line. With Ron held, the shunt switches no longer need a small Ron share,
# so they are kept narrow because their off capacitance hangs on the line in
# the reference state.
# The 0.5 and 1 dB bits are shunt arms alone, because their T arms and small
# bypass switches carried a quarter of the reference path's resistance.
SWITCHES = {
    0.5:  ("shunt", 0.0,  5.0),
    1.0:  ("shunt", 0.0, 10.0),
    2.0:  ("T", 130.0, 10.0),
    4.0:  ("T", 130.0, 20.0),
    8.0:  ("Pi", 180.0, 40.0),
    16.0: ("Pi", 120.0, 65.0),
}
FINGER_UM = 2.5
T_R1_MIN = 1.5
T_R1_MAX_RATIO = 1.5
IL_WEIGHT = 1.0
BIT_WEIGHT = 30.0
PHASE_WEIGHT = 0.15
MATCH_WEIGHT = 4.0
SHEET_WEIGHT = 20.0
PHASE_CAP_BITS = (0.5, 1.0, 2.0, 4.0)
REFINE_EVALUATIONS = 200

# Strip widths: the Pi resistors get at least 13 um2 an arm for mismatch
# and share one width within a section.
PI_WIDTH_UM = {8.0: 7.5, 16.0: 6.0}
PI_WIDTHS_UM = (5.0, 6.0, 7.0, 7.5, 8.0, 9.0, 10.0, 11.0, 12.0)
PI_AREA_MIN_UM2 = 13.0
T_SHUNT_WIDTH_UM = {0.5: 2.0, 1.0: 2.0, 2.0: 3.0, 4.0: 4.0}
SHUNT_WIDTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0)
STRIP_MIN_L_UM = 0.5
STRIP_MAX_W_UM = 20.0
T_LENGTHS_UM = (0.5, 0.6, 0.75, 0.9, 1.0, 1.25, 1.5, 2.0)
T_PARALLEL_MAX = 8
SERIES_MAX = 4


def new_section(bit):
    form, series, shunt = SWITCHES[bit]
    width = PI_WIDTH_UM[bit] if form == "Pi" else T_SHUNT_WIDTH_UM[bit]
    return Section(bit, form, series, shunt, width_um=width)


def sections(device):
    return {bit: solve(new_section(bit), device) for bit in BITS}


# ---------------------------------------------------------------- sheet corner
def sheet_shift(section, device):
    """Weight at the wcs sheet minus the weight at the bcs sheet, 2.4 GHz into 50 Ohm."""
    frequency = np.array([F_WEIGHT])
    low = relative(section, frequency, device.at_sheet(RPPD_SHEET_BCS))[0][0]
    high = relative(section, frequency, device.at_sheet(RPPD_SHEET_WCS))[0][0]
    return high - low


def sheet_robust(section, device, limit=SHEET_LIMIT_DB):
    return abs(sheet_shift(section, device)) <= limit


def layout_options(section):
    """Strip arrangements that keep every strip at least STRIP_MIN_L_UM long."""
    found = []
    if section.form == "Pi":
        for width in PI_WIDTHS_UM:
            for r1_strips in range(1, SERIES_MAX + 1):
                for r2_strips in range(1, SERIES_MAX + 1):
                    found.append(dataclasses.replace(section, width_um=width, r1_strips=r1_strips, r2_strips=r2_strips))
    elif section.form == "shunt":
        for width in SHUNT_WIDTHS_UM:
            for r2_strips in range(1, 2 * SERIES_MAX + 1):
                found.append(dataclasses.replace(section, width_um=width, r2_strips=r2_strips))
    else:
        for r2_strips in range(1, SERIES_MAX + 1):
            for length in T_LENGTHS_UM:
                found.append(dataclasses.replace(section, r2_strips=r2_strips, t_length_um=length))
    return [option for option in found if feasible(option)]


def feasible(section):
    arms = section.arms()
    if min(arm.length_um for arm in arms.values()) < STRIP_MIN_L_UM:
        return False
    if section.form == "Pi":
        return min(arm.series * arm.width_um * arm.length_um for arm in arms.values()) >= PI_AREA_MIN_UM2
    if section.form == "shunt":
        return True
    return arms["r1"].parallel <= T_PARALLEL_MAX


def choose_layout(section, device):
    """The strip arrangement with the smallest sheet shift, fewer strips breaking near ties."""
    options = layout_options(section) or [section]

    def score(option):
        arms = option.arms()
        strips = sum(arm.series * arm.parallel for arm in arms.values())
        return abs(sheet_shift(option, device)) + 0.002 * strips

    return min(options, key=score)


# ---------------------------------------------------------------- chain
def chain_abcd(solved, frequency, device, wire=None, codes=range(64)):
    """ABCD of the chain for each code, cascaded in signal order, shape (codes, frequencies, 2, 2)."""
    frequency = np.atleast_1d(frequency)
    wire = wire or {}
    blocks = {(weight, engaged): section_abcd(solved[weight], frequency, engaged, device, wire.get(weight))
              for weight in ORDER for engaged in (False, True)}
    result = np.zeros((len(codes), len(frequency), 2, 2), complex)
    for row, code in enumerate(codes):
        total = blocks[ORDER[0], bool(code >> BITS.index(ORDER[0]) & 1)]
        for weight in ORDER[1:]:
            total = total @ blocks[weight, bool(code >> BITS.index(weight) & 1)]
        result[row] = total
    return result


def chain_states(solved, frequency, device, z_load=Z0, wire=None):
    """S21 of the chain for every code 0 to 63, shape (64, frequencies)."""
    frequency = np.atleast_1d(frequency)
    total = chain_abcd(solved, frequency, device, wire)
    z_l = np.broadcast_to(np.asarray(z_load, complex), frequency.shape)
    a, b = total[..., 0, 0], total[..., 0, 1]
    c, d = total[..., 1, 0], total[..., 1, 1]
    # Load voltage over half the source EMF.
    return 2 * z_l / (a * z_l + b + Z0 * (c * z_l + d))


def chain_reflections(solved, frequency, device, z_load=Z0, wire=None):
    """S11 at rfin of the chain into its load for every code, shape (64, frequencies)."""
    frequency = np.atleast_1d(frequency)
    total = chain_abcd(solved, frequency, device, wire)
    z_l = np.broadcast_to(np.asarray(z_load, complex), frequency.shape)
    z_in = (total[..., 0, 0] * z_l + total[..., 0, 1]) / (total[..., 1, 0] * z_l + total[..., 1, 1])
    return (z_in - Z0) / (z_in + Z0)


def reflection_distance(a, b):
    """Distance between two reflections, |a - b| / |1 - conj(a) b|.

    A source of reflection Gs moves the state of b against the state of a by
    about 8.7 |Gs| times this distance in dB, and a lossless network ahead of
    both leaves it unchanged."""
    a, b = np.asarray(a, complex), np.asarray(b, complex)
    return np.abs(a - b) / np.abs(1 - np.conj(a) * b)


def reference_resistance(solved, device, wire=None):
    """Series resistance of the reference path: the real part of the chain's B at 1 MHz."""
    return float(chain_abcd(solved, np.array([1e6]), device, wire, codes=[0])[0, 0, 0, 1].real)


def abcd_from_y(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    abcd = np.empty_like(y)
    abcd[:, 0, 0] = -y22 / y21
    abcd[:, 0, 1] = -1 / y21
    abcd[:, 1, 0] = -(y11 * y22 - y12 * y21) / y21
    abcd[:, 1, 1] = -y11 / y21
    return abcd


def rms_errors(s21):
    """RMS amplitude (dB) and phase (deg) error over the 63 non-reference codes, at each frequency."""
    codes = np.arange(64)[:, None]
    attenuation = 20 * np.log10(np.abs(s21[0] / s21))
    amplitude = attenuation - 0.5 * codes
    phase = np.degrees(np.angle(s21 / s21[0]))
    return np.sqrt(np.mean(amplitude[1:] ** 2, axis=0)), np.sqrt(np.mean(phase[1:] ** 2, axis=0))


def bit_errors(s21, index):
    """Each single bit's attenuation against the reference minus its weight, at one grid point."""
    return 20 * np.log10(np.abs(s21[0, index] / s21[[1, 2, 4, 8, 16, 32], index])) - np.array(BITS)


@dataclasses.dataclass
class Condition:
    """One corner as the sizer sees it: switch and passives, load, and whether its loss counts."""

    name: str
    device: Switch
    z_load: object = Z0
    signed_off: bool = True
    gain_db: object = None


def refine(solved, device, frequency, conditions, wire=None, loss_weight=IL_WEIGHT, bit_weight=BIT_WEIGHT, free=BITS,
           held=()):
    """Solve all sections together in the chain, into the driver, over the band and every corner.

    Sized alone into 50 Ohm, every bit reads low at 4 GHz, because the
    reference state carries the switch capacitance and tilts down. Solving in
    the chain lets the coils and phase capacitors take the tilt as well. Each
    section's own match and sheet shift are held as well, so that the fit
    cannot buy accuracy by bending a section away from 50 Ohm. Only the
    bits in free are moved, and never a (bit, field) pair listed in held."""
    names = [(weight, field) for weight in free for field in ("r1", "r2", "extra")
             if getattr(solved[weight], field) and (weight, field) not in held]
    start = np.array([getattr(solved[weight], field) for weight, field in names])
    lower = np.array([max(T_R1_MIN / value, 0.6) if field == "r1" and solved[weight].form == "T" else 0.6
                      for (weight, field), value in zip(names, start)])
    upper = np.array([min(T_R1_MAX_RATIO * ideal_t(weight)[0] / value, 1.6) if field == "r1" and solved[weight].form == "T"
                      else 1.6 for (weight, field), value in zip(names, start)])
    lower = np.minimum(lower, upper * 0.99)
    middle = int(np.argmin(np.abs(frequency - F_WEIGHT)))
    single = [2 ** k for k in range(6)]

    def build(x):
        found = {weight: dataclasses.replace(section) for weight, section in solved.items()}
        for (weight, field), value in zip(names, x * start):
            setattr(found[weight], field, value)
        return found

    def residuals(x):
        trial, found = build(x), []
        for condition in conditions:
            s21 = chain_states(trial, frequency, condition.device, condition.z_load, wire)
            attenuation = 20 * np.log10(np.abs(s21[0] / s21)) - 0.5 * np.arange(64)[:, None]
            found += [attenuation[1:].ravel(), np.degrees(np.angle(s21[1:] / s21[0])).ravel() * PHASE_WEIGHT]
            # Single bits at 2.4 GHz carry the bit-accuracy limit on their own.
            found.append(bit_weight * attenuation[single, middle])
            # Reference loss at the band edges, so that the refinement does not buy accuracy with loss.
            if condition.signed_off:
                found.append(loss_weight * -20 * np.log10(np.abs(s21[0, [0, -1]])))
        # A shunt section cannot be matched, and its sheet shift is set by its strips.
        for weight in (bit for bit in BITS if trial[bit].form != "shunt"):
            found.append(np.abs(relative(trial[weight], F_WEIGHT, device)[2]) * MATCH_WEIGHT)
            found.append(np.atleast_1d(SHEET_WEIGHT * sheet_shift(trial[weight], device)))
        return np.concatenate(found)

    first = np.clip(np.ones(len(names)), lower * 1.001, upper * 0.999)
    fit = least_squares(residuals, first, bounds=(lower, upper), max_nfev=REFINE_EVALUATIONS)
    return build(fit.x)


# ---------------------------------------------------------------- mismatch
def rppd_sigma_pct(width_um, length_um):
    return RPPD_SIGMA_PCT_UM / math.sqrt(width_um * length_um)


def bit_sigma_db(section, device):
    """Weight sigma from independent draws of every strip, by finite differences.

    Moving a field moves both arms of that name, which are drawn apart, so
    the two R1 arms count as half the step each."""
    base = relative(section, F_WEIGHT, device)[0][0]
    total = 0.0
    for field, arm in section.arms().items():
        sigma = rppd_sigma_pct(arm.width_um, arm.length_um) / math.sqrt(arm.series * arm.parallel)
        moved = dataclasses.replace(section, **{field: getattr(section, field) * (1 + sigma / 100)})
        step = relative(moved, F_WEIGHT, device)[0][0] - base
        total += step ** 2 / (2 if field == "r1" else 1)
    return math.sqrt(total)


# ---------------------------------------------------------------- report
# The grid holds F_WEIGHT, where the single bits are weighed.
BAND_HZ = np.array([1.0e9, 1.5e9, 2.0e9, 2.4e9, 3.0e9, 3.5e9, 4.0e9])


def load_switch(path):
    table = json.loads(Path(path).read_text()) if path else SWITCH_DEFAULT
    missing = [corner for corner in ("tt", "ss_hot") if corner not in table]
    if missing:
        raise ValueError(f"switch table lacks the corners {missing}")
    return table


def driver_impedance(path, frequency):
    """Input impedance of the driver from its Touchstone file, interpolated onto the grid."""
    from . import measure
    grid, s = measure.read_touchstone(path)
    s11 = s[:, 0, 0]
    z_in = Z0 * (1 + s11) / (1 - s11)
    return np.interp(frequency, grid, z_in.real) + 1j * np.interp(frequency, grid, z_in.imag)


def driver_gain_db(path, frequency):
    from . import measure
    grid, s = measure.read_touchstone(path)
    return np.interp(frequency, grid, 20 * np.log10(np.abs(s[:, 1, 0])))


def loss_into(s21, z_load):
    """Chain loss that adds to the driver's own S21: its input voltage against a bare 50 Ohm source's."""
    z_load = np.asarray(z_load, complex)
    return -20 * np.log10(np.abs(s21 * (z_load + Z0) / (2 * z_load)))


def conditions_for(table, device, frequency, drivers=None, held=True):
    """Every corner of the switch table with its own passives, Ron and driver."""
    from .kitbench import SIGNED_OFF
    found = []
    for corner, row in table.items():
        path = drivers.get(corner) if drivers else None
        z_load = driver_impedance(path, frequency) if path else Z0
        gain = driver_gain_db(path, frequency) if path else None
        found.append(Condition(corner, at_corner(device, corner, row, held), z_load, corner in SIGNED_OFF, gain))
    return found


# ---------------------------------------------------------------- extracted wire
# Per-net capacitance to vss of the extracted core, mapped onto the nodes that
# Section.y knows. A net is split evenly over the section ends on it, and
# the inner nodes of series strips go to the arm's first end. The shunt
# sections hang both their ends on rfout.
SECTION_NETS = {8.0: ("rfin", "n8"), 2.0: ("n8", "n2"), 16.0: ("n2", "n16"), 4.0: ("n16", "rfout"),
                1.0: ("rfout", "rfout"), 0.5: ("rfout", "rfout")}
INSTANCES = {8.0: "xpi8", 2.0: "xt2", 16.0: "xpi16", 4.0: "xt4", 1.0: "xt1", 0.5: "xt0p5"}
COIL_NETS = {8.0: "l8", 16.0: "l16"}
GROUNDS = ("vss", "0", "gnd")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(text):
    lowered = text.lower()
    for suffix in ("farad", "f"):
        if lowered.endswith(suffix) and lowered[:-len(suffix)][-1:].isalpha():
            lowered = lowered[:-len(suffix)]
            break
    if lowered[-1:] in UNITS:
        return float(lowered[:-1]) * UNITS[lowered[-1]]
    return float(lowered)


def net_capacitance(path):
    """Capacitance of each net to ground in a Magic netlist, from its C lines inside att_chain."""
    found, inside, seen = {}, False, False
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "att_chain"
            seen |= inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and len(words) >= 4:
            a, b = words[1].lower().replace("/", "_"), words[2].lower().replace("/", "_")
            if b in GROUNDS and a not in GROUNDS:
                found[a] = found.get(a, 0.0) + spice_value(words[3])
            elif a in GROUNDS and b not in GROUNDS:
                found[b] = found.get(b, 0.0) + spice_value(words[3])
    if not seen:
        raise ValueError(f"{path} holds no subcircuit att_chain")
    return found


def section_wire(nets):
    """The per-section wire dictionary that chain_states takes, every node present."""
    wire = {}
    ends = [net for weight in ORDER for net in SECTION_NETS[weight]]
    for weight in ORDER:
        prefix = INSTANCES[weight]
        outer = dict(zip(("in", "out"), SECTION_NETS[weight]))
        if weight in COIL_NETS:
            inner = ("lc", "draina", "drainb")
        else:
            inner = ("drain",) if SWITCHES[weight][0] == "shunt" else ("mid", "drain")
        found = {}
        for name, net in outer.items():
            found[name] = nets.get(net, 0.0) / ends.count(net)
        for name in inner:
            found[name] = nets.get(f"{prefix}_{name}", 0.0)
        if weight in COIL_NETS:
            found["lc"] += nets.get(COIL_NETS[weight], 0.0)
        for net, farads in nets.items():
            strip = net[len(prefix) + 1:] if net.startswith(prefix + "_") else ""
            if strip.startswith(("r1a_", "r2_")) and strip.split("_")[-1].isdigit():
                found["in" if weight in COIL_NETS or "mid" not in found else "mid"] += farads
            elif strip.startswith("r1b_") and strip.split("_")[-1].isdigit():
                found["out"] += farads
        wire[weight] = found
    return wire


# ---------------------------------------------------------------- committed cells
# The section values as drawn, read back from cells/ so that the chain can be
# judged without solving it again.
CELLS = {0.5: "att_t0p5", 1.0: "att_t1", 2.0: "att_t2", 4.0: "att_t4", 8.0: "att_pi8", 16.0: "att_pi16"}
COILS = {8.0: "xl8", 16.0: "xl16"}
CMIM_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM = 40e-18


def cell_devices(path):
    """Instance name, nets and parameters of every device in a cell file."""
    found = {}
    for raw in Path(path).read_text().splitlines():
        words = raw.split("$")[0].split()
        if not words or words[0][0] in "*." or "=" in words[0]:
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found[words[0].lower()] = {"nets": [net.lower() for net in nets[:-1]], "model": nets[-1].lower(),
                                   "params": {key: spice_value(value) for key, value in params.items()}}
    return found


def drawn_strips(devices, prefix):
    """(width, length) in um of every rppd strip whose name starts with prefix."""
    return [(device["params"]["w"] * 1e6, device["params"]["l"] * 1e6) for name, device in sorted(devices.items())
            if name.startswith(prefix) and device["model"] == "rppd"]


def plate_farads(devices):
    """The phase capacitor's value from its drawn plate, or zero without one."""
    if "xcph" not in devices:
        return 0.0
    plate = devices["xcph"]["params"]
    side = (plate["w"] * 1e6, plate["l"] * 1e6)
    return CMIM_F_UM2 * side[0] * side[1] + CMIM_EDGE_F_UM * 2 * sum(side)


def committed_sections(folder="cells"):
    """Sections as drawn in the cell files, with the coils from the channel top."""
    coils = cell_devices(Path(folder, "ocatten.sp"))
    for name in COILS.values():
        width = coils[name]["params"].get("w", COIL_REFERENCE_W_UM * 1e-6) * 1e6
        if abs(width - PHASE_COIL_W_UM) > 1e-6:
            raise ValueError(f"{name} in {folder}/ocatten.sp has a {width:g} um track, the sizer {PHASE_COIL_W_UM:g} um")
    found = {}
    for bit in BITS:
        devices = cell_devices(Path(folder, f"{CELLS[bit]}.sp"))
        section = new_section(bit)
        r1, r2 = drawn_strips(devices, "xr1a"), drawn_strips(devices, "xr2")
        r2_ohms = sum(rppd_ohms(width, length) for width, length in r2)
        if "xmse" not in devices:
            found[bit] = dataclasses.replace(
                section, form="shunt", series_um=0.0, shunt_um=devices["xmsh"]["params"]["w"] * 1e6,
                r1=0.0, r2=r2_ohms, r2_strips=len(r2), width_um=r2[0][0], extra=plate_farads(devices))
            continue
        series = devices["xmse"]["params"]["w"] * 1e6
        if "xmsh" in devices:
            found[bit] = dataclasses.replace(
                section, form="T", series_um=series, shunt_um=devices["xmsh"]["params"]["w"] * 1e6,
                r1=rppd_ohms(*r1[0]) / len(r1), t_length_um=r1[0][1],
                r2=r2_ohms, r2_strips=len(r2), width_um=r2[0][0], extra=plate_farads(devices))
        else:
            found[bit] = dataclasses.replace(
                section, series_um=series, shunt_um=devices["xmsa"]["params"]["w"] * 1e6,
                r1=sum(rppd_ohms(width, length) for width, length in r1), r1_strips=len(r1),
                r2=r2_ohms, r2_strips=len(r2), width_um=r1[0][0], extra=coils[COILS[bit]]["params"]["l"])
    return found


def design(table, drivers=None, wire=None):
    """drivers maps corners to driver Touchstone files; a corner without one is loaded by 50 Ohm."""
    device = nominal_switch(table)
    frequency = BAND_HZ
    conditions = conditions_for(table, device, frequency, drivers)
    alone = {bit: choose_layout(section, device) for bit, section in sections(device).items()}
    solved = refine(alone, device, frequency, conditions, wire)
    solved = {bit: choose_layout(section, device) for bit, section in solved.items()}
    return device, alone, solved, conditions


def describe_arm(arm):
    if arm.parallel > 1:
        return f"{arm.parallel} x {arm.width_um:.2f}/{arm.length_um:.2f}"
    return f"{arm.series} x {arm.width_um:.2f}/{arm.length_um:.2f}"


def chain_figures(solved, condition, wire, middle):
    s21 = chain_states(solved, BAND_HZ, condition.device, condition.z_load, wire)
    amplitude, phase = rms_errors(s21)
    loss_50 = -20 * np.log10(np.abs(chain_states(solved, BAND_HZ, condition.device, Z0, wire)[0]))
    loss_load = loss_into(s21[0], condition.z_load)
    gain = (condition.gain_db - loss_load).min() if condition.gain_db is not None else float("nan")
    return {"amplitude": amplitude.max(), "phase": phase.max(), "bits": bit_errors(s21, middle),
            "loss_50": loss_50.max(), "loss_load": loss_load.max(), "gain": gain}


def source_match(solved, condition, wire):
    """Reference path resistance, driver resistance at 1 GHz and the largest reflection distance."""
    reflection = chain_reflections(solved, BAND_HZ, condition.device, condition.z_load, wire)
    distance = reflection_distance(reflection[0], reflection[1:])
    code, point = np.unravel_index(np.argmax(distance), distance.shape)
    z_load = np.broadcast_to(np.asarray(condition.z_load, complex), BAND_HZ.shape)
    loss = loss_into(chain_states(solved, BAND_HZ, condition.device, condition.z_load, wire)[0], condition.z_load)
    gain = condition.gain_db - loss if condition.gain_db is not None else np.full(BAND_HZ.shape, np.nan)
    return {"series": reference_resistance(solved, condition.device, wire), "driver": z_load[0].real,
            "distance": distance[code, point], "code": code + 1, "frequency": BAND_HZ[point],
            "s11_ref": 20 * np.log10(np.abs(reflection[0])).max(),
            "loss_4g": -20 * np.log10(np.abs(chain_states(solved, BAND_HZ[-1:], condition.device, Z0, wire)[0, 0])),
            "gain_4g": gain[-1]}


def report(table, drivers=None, wire=None, out=sys.stdout, given=None):
    """Solve and print the sections, or only print the chain of given sections."""
    if given:
        device = nominal_switch(table)
        conditions = conditions_for(table, device, BAND_HZ, drivers)
        solved = given
    else:
        device, alone, solved, conditions = design(table, drivers, wire)
    middle = int(np.argmin(np.abs(BAND_HZ - F_WEIGHT)))
    print(f"held switch: ron {device.ron_ohm_um:.0f} ohm um at the typical sheet, coff {device.coff_f_per_um * 1e15:.3f} fF/um, "
          f"cj {device.cj_f_per_um * 1e15:.3f} fF/um", file=out)
    driven = sorted(c.name for c in conditions if not isinstance(c.z_load, float))
    print(f"load: driver input at {len(driven)} of {len(conditions)} corners, 50 ohm elsewhere; "
          f"wire: {'extracted' if wire else f'{WIRE_F * 1e15:g} fF a node'}", file=out)

    # section values
    print(f"{'bit':>5} {'series':>6} {'shunt':>5} {'R1':>8} {'R2':>8} {'extra':>10} {'R1 strips':>18} {'R2 strips':>16} "
          f"{'alone_db':>8} {'sheet_db':>8} {'sigma_db':>8} {'s11_db':>7}", file=out)
    for bit in BITS:
        section = solved[bit]
        arms = section.arms()
        weight, _, s11 = relative(section, F_WEIGHT, device)
        extra = f"{section.extra * 1e9:.3f} nH" if section.form == "Pi" else f"{section.extra * 1e15:.1f} fF"
        r1_strips = describe_arm(arms["r1"]) if "r1" in arms else "-"
        print(f"{bit:5g} {section.series_um:6.0f} {section.shunt_um:5.0f} {section.r1:8.2f} {section.r2:8.2f} {extra:>10} "
              f"{r1_strips:>18} {describe_arm(arms['r2']):>16} {weight[0]:8.3f} "
              f"{sheet_shift(section, device):+8.3f} {bit_sigma_db(section, device):8.4f} "
              f"{20 * np.log10(abs(s11[0])):7.1f}", file=out)

    # chain at each corner and crossing, then the loop's residual
    print(f"{'corner':17s} {'ron':>5} {'amp_db':>6} {'ph_deg':>6} {'bits at 2.4 GHz (0.5 to 16 dB)':>41} {'il50_db':>7} "
          f"{'ildrv':>6} {'gain':>5} {'amp -5%':>7} {'amp +5%':>7} {'ph +-5%':>7}", file=out)
    for condition in conditions:
        found = chain_figures(solved, condition, wire, middle)
        moved = [chain_figures(solved, dataclasses.replace(condition, device=condition.device.scaled(factor)), wire, middle)
                 for factor in (1 - RON_LOOP_RESIDUAL, 1 + RON_LOOP_RESIDUAL)]
        print(f"{condition.name:17s} {condition.device.ron_ohm_um:5.0f} {found['amplitude']:6.3f} {found['phase']:6.2f} "
              f"{' '.join(f'{value:+.3f}' for value in found['bits']):>41} {found['loss_50']:7.2f} {found['loss_load']:6.2f} {found['gain']:5.2f} "
              f"{moved[0]['amplitude']:7.3f} {moved[1]['amplitude']:7.3f} {max(m['phase'] for m in moved):7.2f}", file=out)

    # source match at each corner and crossing
    # db_g0p2 is how far a source of reflection 0.2 can move the worst state, 8.7 |Gs| d.
    print(f"{'corner':17s} {'rser':>5} {'rdrv':>5} {'s11ref':>6} {'d_max':>5} {'code':>4} {'at_ghz':>6} "
          f"{'db_g0p2':>7} {'il50_4g':>7} {'gain_4g':>7}", file=out)
    for condition in conditions:
        found = source_match(solved, condition, wire)
        print(f"{condition.name:17s} {found['series']:5.1f} {found['driver']:5.1f} {found['s11_ref']:6.1f} "
              f"{found['distance']:5.3f} {found['code']:4d} {found['frequency'] / 1e9:6.1f} "
              f"{8.686 * 0.2 * found['distance']:7.3f} {found['loss_4g']:7.2f} {found['gain_4g']:7.2f}", file=out)

    # an unheld switch, for comparison
    typical = next(c for c in conditions if c.name == "tt")
    unheld = [chain_figures(solved, dataclasses.replace(typical, device=dataclasses.replace(
        typical.device, ron_ohm_um=factor * table["tt"]["ron_ohm_um"], held=False)), wire, middle) for factor in RON_UNHELD]
    print("note, unheld switch at tt: " + ", ".join(
        f"kit ron {factor:g} x gives rms amplitude {found['amplitude']:.3f} dB, phase {found['phase']:.2f} deg"
        for factor, found in zip(RON_UNHELD, unheld)), file=out)
    return solved


def driver_files(folder, corners):
    """driver_CORNER.s2p, or the amp bench's own folder amp_CORNER/spec/amp/CORNER/amp.s2p."""
    found = {}
    for corner in corners:
        for path in (Path(folder, f"driver_{corner}.s2p"), Path(folder, f"amp_{corner}/spec/amp/{corner}/amp.s2p")):
            if path.is_file():
                found[corner] = path
                break
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ocatten.sizer")
    parser.add_argument("--switch", help="switch table from ocatten.kitbench (JSON)")
    parser.add_argument("--drivers", help="folder with driver_CORNER.s2p from the amp bench; missing corners see 50 Ohm")
    parser.add_argument("--extracted", help="extracted att_chain netlist, whose capacitance to vss replaces the wire estimate")
    parser.add_argument("--cells", help="judge the sections drawn in this cell folder instead of solving them")
    parser.add_argument("--json", help="write the solved sections here")
    args = parser.parse_args(argv)
    table = load_switch(args.switch)
    drivers = driver_files(args.drivers, table) if args.drivers else None
    wire = section_wire(net_capacitance(args.extracted)) if args.extracted else None
    given = committed_sections(args.cells) if args.cells else None
    solved = report(table, drivers, wire, given=given)
    if args.json:
        Path(args.json).write_text(json.dumps({str(bit): dataclasses.asdict(section) for bit, section in solved.items()},
                                              indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
