# ----------------------------------------------------------------------------
# kitbench.py  switch parameters per micron from the PDK
# ----------------------------------------------------------------------------
"""Runs one sg13_lv_nmos switch in ngspice at each corner and reduces its
two-port to a pi model: on-resistance, off-capacitance across the channel and
junction capacitance to the substrate on each side, all per micron of width."""

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- corners
# name: (mos section, resistor and capacitor section, temperature, supply)
CORNERS = {
    "tt":      ("tt", "typ", 27,  1.20),
    "ss_cold": ("ss", "wcs", -40, 1.08),
    "ss_hot":  ("ss", "wcs", 85,  1.08),
    "ff_hot":  ("ff", "bcs", 85,  1.32),
}

WIDTH_UM = 100.0
FINGER_UM = 2.5
FREQUENCIES = (1e9, 2.5e9, 4e9)

DECK = """* switch two-port at {corner}
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{res}
.temp {temp}
.option method=gear reltol=1e-4
vgate gate_drive 0 {gate}
xrgate gate_drive gate 0 rhigh w=0.5u l=10u b=0
vport1 a 0 dc 0 ac 1 portnum 1 z0 50
vport2 b 0 dc 0 ac 1 portnum 2 z0 50
xswitch a gate b 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 4 1e9 4e9
let det = (1+s_1_1)*(1+s_2_2)-s_1_2*s_2_1
let y21 = -(2/50)*s_2_1/det
let y11 = (1/50)*((1-s_1_1)*(1+s_2_2)+s_1_2*s_2_1)/det
let shunt = y11+y21
wrdata {out} real(y21) imag(y21) real(shunt) imag(shunt)
.endc
.end
"""


def _run(corner, gate, folder):
    mos, res, temp, _ = CORNERS[corner]
    out = folder / f"{corner}_{gate:.2f}.txt"
    deck = folder / "switch.sp"
    deck.write_text(DECK.format(corner=corner, mos=mos, res=res, temp=temp, gate=gate, width=WIDTH_UM,
                                fingers=round(WIDTH_UM / FINGER_UM), out=out.name))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=300)
    if done.returncode != 0 or not out.is_file():
        raise RuntimeError(f"ngspice failed at {corner}: {done.stdout[-400:]}")
    data = np.loadtxt(out, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5:
        raise RuntimeError(f"unexpected switch data at {corner}")
    frequency = data[:, 0]
    y21 = data[:, 1] + 1j * data[:, 2]
    shunt = data[:, 3] + 1j * data[:, 4]
    return frequency, y21, shunt


def characterise(corner):
    """Per-micron switch figures at one corner."""
    supply = CORNERS[corner][3]
    with tempfile.TemporaryDirectory(prefix="kitbench") as name:
        folder = Path(name)
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
        frequency, y21_on, shunt_on = _run(corner, supply, folder)
        _, y21_off, shunt_off = _run(corner, 0.0, folder)
    omega = 2 * np.pi * frequency
    middle = len(frequency) // 2
    return {
        "corner": corner,
        "ron_ohm_um": float(np.real(1 / -y21_on[middle]) * WIDTH_UM),
        "coff_f_per_um": float(np.imag(-y21_off[middle]) / omega[middle] / WIDTH_UM),
        "cj_off_f_per_um": float(np.imag(shunt_off[middle]) / omega[middle] / WIDTH_UM),
        "cj_on_f_per_um": float(np.imag(shunt_on[middle]) / omega[middle] / WIDTH_UM),
    }


def main(argv):
    target = Path(argv[0]) if argv else Path("build/sizer/switch.json")
    target.parent.mkdir(parents=True, exist_ok=True)
    table = {corner: characterise(corner) for corner in CORNERS}
    target.write_text(json.dumps(table, indent=2) + "\n")
    for corner, row in table.items():
        print(f"{corner:8s} ron {row['ron_ohm_um']:7.1f} ohm um  coff {row['coff_f_per_um'] * 1e15:6.3f} fF/um  "
              f"cj off {row['cj_off_f_per_um'] * 1e15:6.3f}  on {row['cj_on_f_per_um'] * 1e15:6.3f} fF/um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
