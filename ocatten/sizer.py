# ----------------------------------------------------------------------------
# sizer.py  attenuator section values from the T and Pi equations
# ----------------------------------------------------------------------------
"""Solves the six sections of the step attenuator.

Each section starts from the ideal switched T or Pi equations with Z0 = 50 Ohm
and is then solved again with the switches, resistor heads, wire loads and
the coil's series resistance in place: the weight and the match at 2.4 GHz,
and the insertion phase of both states equal near 3 GHz (coil or phase
capacitor). Switch figures per micron come from the kit bench."""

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
ORDER = (8.0, 2.0, 16.0, 4.0, 1.0, 0.5)
BITS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)

# ---------------------------------------------------------------- kit figures
# rppd sheet and head resistance, and its mismatch (1.5 % over sqrt(um2))
RPPD_SHEET = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_WEFF_DELTA_UM = 0.006
RPPD_SIGMA_PCT_UM = 1.5
WIRE_F = 4e-15

# Typical switch figures, replaced by the kit bench's table when it is given.
SWITCH_DEFAULT = {
    "tt":     {"ron_ohm_um": 650.3, "coff_f_per_um": 0.183e-15, "cj_off_f_per_um": 0.269e-15},
    "ss_hot": {"ron_ohm_um": 906.0, "coff_f_per_um": 0.175e-15, "cj_off_f_per_um": 0.296e-15},
}


@dataclasses.dataclass
class Switch:
    """sg13_lv_nmos switch reduced to per-micron figures."""

    ron_ohm_um: float
    coff_f_per_um: float
    cj_f_per_um: float
    r_scale: float = 1.0
    c_scale: float = 1.0

    def scaled(self, ron_factor):
        return dataclasses.replace(self, ron_ohm_um=self.ron_ohm_um * ron_factor)


# Passive corners of the PDK: rppd sheet and MIM density against typical.
PASSIVE_SCALE = {"typ": (1.0, 1.0), "wcs": (286.0 / 260.0, 1.1), "bcs": (234.0 / 260.0, 0.9)}
RPPD_TC1 = 170e-6


def at_corner(device, corner, row):
    """The mid-spread switch with one corner's Ron and passives."""
    from .kitbench import CORNERS
    _, passive, temperature, _ = CORNERS[corner]
    resistor, capacitor = PASSIVE_SCALE[passive]
    return dataclasses.replace(device, ron_ohm_um=row["ron_ohm_um"], r_scale=resistor * (1 + RPPD_TC1 * (temperature - 27)),
                               c_scale=capacitor)


def middle_switch(table):
    """Switch at the middle of the corner spread of Ron, so every bit's error splits both ways."""
    rows = list(table.values())
    ron = [row["ron_ohm_um"] for row in rows]
    return Switch(0.5 * (min(ron) + max(ron)),
                  float(np.mean([row["coff_f_per_um"] for row in rows])),
                  float(np.mean([row["cj_off_f_per_um"] for row in rows])))


# ---------------------------------------------------------------- ideal sections
def ideal_t(weight_db):
    k = 10 ** (weight_db / 20)
    return Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k * k - 1)


def ideal_pi(weight_db):
    k = 10 ** (weight_db / 20)
    return Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)


# ---------------------------------------------------------------- nodal two-port
class Network:
    """Admittance stamps on numbered nodes. Node 0 is ground, 1 and 2 the ports."""

    def __init__(self, nodes, frequency):
        self.omega = 2 * math.pi * np.atleast_1d(frequency)
        self.y = np.zeros((len(self.omega), nodes + 1, nodes + 1), complex)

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

    def switch(self, drain, source, width_um, on, device):
        if on:
            self.resistor(drain, source, device.ron_ohm_um / width_um)
        else:
            self.capacitor(drain, source, device.coff_f_per_um * width_um)
        for node in (drain, source):
            self.capacitor(node, 0, device.cj_f_per_um * width_um)

    def two_port(self):
        """Y of ports 1 and 2 with every inner node eliminated."""
        full = self.y[:, 1:, 1:]
        ports, inner = [0, 1], list(range(2, full.shape[1]))
        if not inner:
            return full[:, :2, :2]
        a = full[:, :2, :2]
        b = full[:, :2][:, :, inner]
        c = full[:, inner][:, :, :2]
        d = full[:, inner][:, :, inner]
        return a - b @ np.linalg.solve(d, c)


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


# ---------------------------------------------------------------- sections
@dataclasses.dataclass
class Section:
    weight_db: float
    form: str
    series_um: float
    shunt_um: float
    r1: float = 0.0
    r2: float = 0.0
    extra: float = 0.0  # phase capacitor (T) or coil inductance (Pi)

    @property
    def name(self):
        return f"{'t' if self.form == 'T' else 'pi'}{self.weight_db:g}".replace(".", "p")

    def y(self, frequency, engaged, device):
        if self.form == "T":
            # in 1, out 2, middle 3, shunt drain 4
            net = Network(4, frequency)
            net.resistor(1, 3, self.r1 * device.r_scale)
            net.resistor(3, 2, self.r1 * device.r_scale)
            net.resistor(3, 4, self.r2 * device.r_scale)
            if self.extra:
                net.capacitor(3, 4, self.extra * device.c_scale)
            net.switch(1, 2, self.series_um, not engaged, device)
            net.switch(4, 0, self.shunt_um, engaged, device)
            for node in (1, 2, 3):
                net.capacitor(node, 0, WIRE_F)
        else:
            # in 1, out 2, coil end 3, shunt drains 4 and 5
            net = Network(5, frequency)
            net.resistor(1, 4, self.r1 * device.r_scale)
            net.resistor(2, 5, self.r1 * device.r_scale)
            net.switch(4, 0, self.shunt_um, engaged, device)
            net.switch(5, 0, self.shunt_um, engaged, device)
            net.resistor(1, 3, self.r2 * device.r_scale)
            net.inductor(3, 2, self.extra, coil_resistance(self.extra))
            net.switch(1, 2, self.series_um, not engaged, device)
            for node in (1, 2, 3):
                net.capacitor(node, 0, WIRE_F)
        return net.two_port()


def coil_resistance(henries):
    return 2 * math.pi * COIL_Q_FREQUENCY * henries / COIL_Q


def relative(section, frequency, device, z_load=Z0):
    """Attenuation in dB and phase in degrees of the engaged state against the reference state."""
    s21_ref, _ = s_from_y(section.y(frequency, False, device), z_load=z_load)
    s21_att, s11_att = s_from_y(section.y(frequency, True, device), z_load=z_load)
    ratio = s21_att / s21_ref
    return -20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio)), s11_att


def solve(section, device):
    """Weight and match at 2.4 GHz, and equal phase near 3 GHz where the section has a phase element."""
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


# ---------------------------------------------------------------- switch sizes
# Series widths trade reference loss against the capacitance that tilts the
# reference state. Pi shunt widths keep Ron near 5 % of R1.
SWITCHES = {
    0.5: ("T", 40.0, 20.0),
    1.0: ("T", 60.0, 40.0),
    2.0: ("T", 100.0, 40.0),
    4.0: ("T", 140.0, 75.0),
    8.0: ("Pi", 240.0, 70.0),
    16.0: ("Pi", 240.0, 115.0),
}
T_R1_MIN = 1.5
T_R1_MAX_RATIO = 1.5
IL_WEIGHT = 2.0
BIT_WEIGHT = 4.0
PHASE_WEIGHT = 0.15
PHASE_CAP_BITS = (0.5, 1.0, 2.0, 4.0)


def sections(device):
    return {bit: solve(Section(bit, *SWITCHES[bit]), device) for bit in BITS}


# ---------------------------------------------------------------- chain
def chain_states(solved, frequency, device, z_load=Z0):
    """S21 of the chain for every code 0 to 63, cascaded through ABCD, shape (64, frequencies)."""
    frequency = np.atleast_1d(frequency)
    blocks = {(weight, engaged): abcd_from_y(solved[weight].y(frequency, engaged, device))
              for weight in ORDER for engaged in (False, True)}
    z_l = np.broadcast_to(np.asarray(z_load, complex), frequency.shape)
    result = np.zeros((64, len(frequency)), complex)
    for code in range(64):
        total = blocks[ORDER[0], bool(code >> BITS.index(ORDER[0]) & 1)]
        for weight in ORDER[1:]:
            total = total @ blocks[weight, bool(code >> BITS.index(weight) & 1)]
        a, b = total[:, 0, 0], total[:, 0, 1]
        c, d = total[:, 1, 0], total[:, 1, 1]
        # Load voltage over half the source EMF.
        result[code] = 2 * z_l / (a * z_l + b + Z0 * (c * z_l + d))
    return result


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


def refine(solved, device, frequency, conditions, loss_weight=IL_WEIGHT, bit_weight=BIT_WEIGHT):
    """Solve all sections together in the chain, into the driver, over the band and the corners.

    Sized alone into 50 Ohm, every bit reads low at 4 GHz, because the
    reference state carries the switch capacitance and tilts down. Solving in
    the chain lets the coils and phase capacitors take the tilt as well.
    conditions holds (switch and passives, driver input impedance on the
    grid) for each corner, and the grid must hold F_WEIGHT."""
    names = [(weight, field) for weight in BITS for field in ("r1", "r2", "extra") if field != "extra" or solved[weight].extra]
    start = np.array([getattr(solved[weight], field) for weight, field in names])
    lower = np.array([T_R1_MIN / value if field == "r1" and solved[weight].form == "T" else 0.2
                      for (weight, field), value in zip(names, start)])
    upper = np.array([T_R1_MAX_RATIO * ideal_t(weight)[0] / value if field == "r1" and solved[weight].form == "T" else 5.0
                      for (weight, field), value in zip(names, start)])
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
        for corner_device, z_load in conditions:
            s21 = chain_states(trial, frequency, corner_device, z_load)
            attenuation = 20 * np.log10(np.abs(s21[0] / s21)) - 0.5 * np.arange(64)[:, None]
            found += [attenuation[1:].ravel(), np.degrees(np.angle(s21[1:] / s21[0])).ravel() * PHASE_WEIGHT]
            # Single bits at 2.4 GHz carry the bit-accuracy limit on their own.
            found.append(bit_weight * attenuation[single, middle])
            # Reference loss at the band edges, so that the refinement does not buy accuracy with loss.
            found.append(loss_weight * -20 * np.log10(np.abs(s21[0, [0, -1]])))
        for weight in BITS:
            found.append(np.abs(relative(trial[weight], F_WEIGHT, device)[2]) * 2)
        return np.concatenate(found)

    first = np.clip(np.ones(len(names)), lower * 1.001, upper * 0.999)
    fit = least_squares(residuals, first, bounds=(lower, upper), max_nfev=80)
    return build(fit.x)


# ---------------------------------------------------------------- layout of resistors
# Strip widths: the Pi resistors get at least 13 um2 for mismatch and share
# one width within a section. T series arms are parallel strips of minimum length.
PI_WIDTH_UM = {8.0: 7.5, 16.0: 6.0}
T_SHUNT_WIDTH_UM = {0.5: 2.0, 1.0: 2.0, 2.0: 3.0, 4.0: 4.0}
STRIP_MIN_L_UM = 0.5
STRIP_MAX_W_UM = 20.0


def rppd_ohms(width_um, length_um):
    return RPPD_SHEET * length_um / (width_um + RPPD_WEFF_DELTA_UM) + 2 * RPPD_HEAD_OHM_UM / width_um


def rppd_length(ohms, width_um):
    """Length of one rppd strip of the given width, heads included."""
    body = ohms - 2 * RPPD_HEAD_OHM_UM / width_um
    return body * (width_um + RPPD_WEFF_DELTA_UM) / RPPD_SHEET


def parallel_strips(ohms):
    """Equal minimum-length strips in parallel, each no wider than STRIP_MAX_W_UM."""
    one_square = rppd_ohms(1.0, STRIP_MIN_L_UM)
    count = math.ceil(one_square / (STRIP_MAX_W_UM * ohms))
    # Solve the width of each strip so that count strips give the value.
    width = STRIP_MAX_W_UM
    for _ in range(50):
        width = (RPPD_SHEET * STRIP_MIN_L_UM * width / (width + RPPD_WEFF_DELTA_UM) + 2 * RPPD_HEAD_OHM_UM) / (count * ohms)
    return count, width, STRIP_MIN_L_UM


def resistors(section):
    """Strips of each resistor as (count, width um, length um)."""
    if section.form == "Pi":
        width = PI_WIDTH_UM[section.weight_db]
        return {"r1": (1, width, rppd_length(section.r1, width)), "r2": (1, width, rppd_length(section.r2, width))}
    return {"r1": parallel_strips(section.r1), "r2": (1, T_SHUNT_WIDTH_UM[section.weight_db],
                                                    rppd_length(section.r2, T_SHUNT_WIDTH_UM[section.weight_db]))}


def rppd_sigma_pct(width_um, length_um):
    return RPPD_SIGMA_PCT_UM / math.sqrt(width_um * length_um)


def bit_sigma_db(section, device):
    """Weight sigma from independent draws of each resistor, by finite differences."""
    base = relative(section, F_WEIGHT, device)[0][0]
    total = 0.0
    for field, (count, width, length) in resistors(section).items():
        sigma = rppd_sigma_pct(width, length) / math.sqrt(count)
        moved = dataclasses.replace(section, **{field: getattr(section, field) * (1 + sigma / 100)})
        total += (relative(moved, F_WEIGHT, device)[0][0] - base) ** 2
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


def design(table, drivers=None):
    """drivers names a driver Touchstone file for each corner of the switch table, or none for 50 Ohm."""
    device = middle_switch(table)
    frequency = BAND_HZ
    conditions = []
    for corner, row in table.items():
        z_load = driver_impedance(drivers[corner], frequency) if drivers else Z0
        conditions.append((at_corner(device, corner, row), z_load))
    alone = sections(device)
    return device, alone, refine(alone, device, frequency, conditions), conditions


def report(table, drivers=None, out=sys.stdout):
    device, alone, solved, conditions = design(table, drivers)
    frequency = BAND_HZ
    typical = table["tt"]["ron_ohm_um"] / device.ron_ohm_um
    print(f"switch at mid spread: ron {device.ron_ohm_um:.1f} ohm um, coff {device.coff_f_per_um * 1e15:.3f} fF/um, "
          f"cj {device.cj_f_per_um * 1e15:.3f} fF/um", file=out)
    print(f"load: {'driver input at each corner' if drivers else '50 ohm'}", file=out)

    # section values
    print(f"{'bit':>5} {'series':>6} {'shunt':>5} {'R1':>8} {'R2':>8} {'extra':>10} {'R1 strips':>18} {'R2 strip':>14} "
          f"{'alone_db':>8} {'sigma_db':>8}", file=out)
    for bit in BITS:
        section = solved[bit]
        strips = resistors(section)
        weight = relative(section, F_WEIGHT, device)[0][0]
        extra = f"{section.extra * 1e9:.3f} nH" if section.form == "Pi" else f"{section.extra * 1e15:.1f} fF"
        r1 = "{} x {:.2f}/{:.2f}".format(*strips["r1"])
        r2 = "{:.2f}/{:.2f}".format(*strips["r2"][1:])
        print(f"{bit:5g} {section.series_um:6.0f} {section.shunt_um:5.0f} {section.r1:8.2f} {section.r2:8.2f} {extra:>10} "
              f"{r1:>18} {r2:>14} {weight:8.3f} {bit_sigma_db(section, device):8.4f}", file=out)

    # chain at each corner
    for corner, (corner_device, z_load) in zip(table, conditions):
        s21 = chain_states(solved, frequency, corner_device, z_load)
        amplitude, phase = rms_errors(s21)
        bits = 20 * np.log10(np.abs(s21[0, 3] / s21[[1, 2, 4, 8, 16, 32], 3])) - np.array(BITS)
        loss = (-20 * np.log10(np.abs(chain_states(solved, frequency, corner_device)[0]))).max()
        print(f"{corner:8s} rms amplitude {amplitude.max():.3f} dB, rms phase {phase.max():.2f} deg, "
              f"bits at 2.4 GHz {' '.join(f'{value:+.3f}' for value in bits)} dB, loss in 50 ohm {loss:.2f} dB", file=out)

    # Ron spread against the typical corner's load
    for label, factor in (("0.75 x typical", 0.75 * typical), ("1.5 x typical", 1.5 * typical)):
        amplitude, phase = rms_errors(chain_states(solved, frequency, device.scaled(factor), conditions[0][1]))
        print(f"ron {label:15s} rms amplitude {amplitude.max():.3f} dB, rms phase {phase.max():.2f} deg", file=out)
    return solved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ocatten.sizer")
    parser.add_argument("--switch", help="switch table from ocatten.kitbench (JSON)")
    parser.add_argument("--drivers", help="folder with driver_CORNER.s2p from the amp bench, one for each corner")
    args = parser.parse_args(argv)
    table = load_switch(args.switch)
    drivers = {corner: Path(args.drivers, f"driver_{corner}.s2p") for corner in table} if args.drivers else None
    report(table, drivers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
