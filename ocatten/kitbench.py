# ----------------------------------------------------------------------------
# kitbench.py  switch parameters per micron from the PDK
# ----------------------------------------------------------------------------
"""Runs one sg13_lv_nmos switch in ngspice at each corner and reduces its
two-port to a pi model: on-resistance, off-capacitance across the channel and
junction capacitance to the substrate on each side, all per micron of width.
The switch is the drawn and extracted bypass switch when its netlist exists,
because its source and drain metal adds to the model's Coff."""

import argparse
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
    "tt":                ("tt", "typ", 27,  1.20),
    "ss_cold":           ("ss", "wcs", -40, 1.08),
    "ss_hot":            ("ss", "wcs", 85,  1.08),
    "ff_hot":            ("ff", "bcs", 85,  1.32),
    "ss_cold_bcs":       ("ss", "bcs", -40, 1.08),
    "ss_hot_bcs":        ("ss", "bcs", 85,  1.08),
    "ff_cold_bcs":       ("ff", "bcs", -40, 1.32),
    "ff_cold_wcs":       ("ff", "wcs", -40, 1.32),
    "ff_hot_lowv_wcs":   ("ff", "wcs", 85,  1.08),
    "ss_cold_highv_wcs": ("ss", "wcs", -40, 1.32),
    "tt_bcs":            ("tt", "bcs", 27,  1.20),
    "tt_wcs":            ("tt", "wcs", 27,  1.20),
}
SIGNED_OFF = ("tt", "ss_cold", "ss_hot", "ff_hot")

WIDTH_UM = 100.0
FINGER_UM = 2.5
EXTRACTED = Path("build/extracted/att_switch.spice")
EXTRACTED_WIDTH_UM = 240.0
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
{switch}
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


def _run(corner, gate, folder, extracted=None):
    mos, res, temp, _ = CORNERS[corner]
    out = folder / f"{corner}_{gate:.2f}.txt"
    deck = folder / "switch.sp"
    if extracted:
        switch = f".include {Path(extracted).resolve()}\nxswitch a gate b 0 att_switch"
    else:
        switch = f"xswitch a gate b 0 sg13_lv_nmos w={WIDTH_UM}u l=0.13u ng={round(WIDTH_UM / FINGER_UM)}"
    deck.write_text(DECK.format(corner=corner, mos=mos, res=res, temp=temp, gate=gate, switch=switch, out=out.name))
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


def characterise(corner, extracted=None):
    """Per-micron switch figures at one corner, from the drawn switch if extracted names its netlist."""
    supply = CORNERS[corner][3]
    width = EXTRACTED_WIDTH_UM if extracted else WIDTH_UM
    with tempfile.TemporaryDirectory(prefix="kitbench") as name:
        folder = Path(name)
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
        frequency, y21_on, shunt_on = _run(corner, supply, folder, extracted)
        _, y21_off, shunt_off = _run(corner, 0.0, folder, extracted)
    omega = 2 * np.pi * frequency
    middle = len(frequency) // 2
    return {
        "corner": corner,
        "switch": "extracted" if extracted else "model",
        "ron_ohm_um": float(np.real(1 / -y21_on[middle]) * width),
        "coff_f_per_um": float(np.imag(-y21_off[middle]) / omega[middle] / width),
        "cj_off_f_per_um": float(np.imag(shunt_off[middle]) / omega[middle] / width),
        "cj_on_f_per_um": float(np.imag(shunt_on[middle]) / omega[middle] / width),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="ocatten.kitbench")
    parser.add_argument("out", nargs="?", default="build/sizer/switch.json")
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="netlist of the drawn switch from signoff extract layout/switch.toml att_switch")
    parser.add_argument("--model", action="store_true", help="the kit's device alone, without the drawn metal")
    args = parser.parse_args(argv)
    extracted = None if args.model else Path(args.extracted)
    if extracted and not extracted.is_file():
        raise SystemExit(f"{extracted} is missing: run signoff extract layout/switch.toml att_switch, or give --model")
    target = Path(args.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    table = {corner: characterise(corner, extracted) for corner in CORNERS}
    target.write_text(json.dumps(table, indent=2) + "\n")
    for corner, row in table.items():
        print(f"{corner:17s} ron {row['ron_ohm_um']:7.1f} ohm um  coff {row['coff_f_per_um'] * 1e15:6.3f} fF/um  "
              f"cj off {row['cj_off_f_per_um'] * 1e15:6.3f}  on {row['cj_on_f_per_um'] * 1e15:6.3f} fF/um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
