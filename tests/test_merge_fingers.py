# ----------------------------------------------------------------------------
# test_merge_fingers.py  merged switch fingers of the extracted core
# ----------------------------------------------------------------------------
import importlib.util
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "layout" / "fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged_devices():
    text, count = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    return [line.split() for line in text if line.startswith("X") and "sg13_lv_nmos" in line], count


def test_mirrored_fingers_join_their_group():
    devices, count = merged_devices()
    assert count == 3
    multipliers = sorted(int(d[-1].split("=")[1]) for d in devices)
    assert multipliers == [1, 2, 2]


def test_wide_ends_kept_with_their_own_side():
    devices, _ = merged_devices()
    wide = [d for d in devices if "as=0.85p" in d or "ad=0.85p" in d]
    assert len(wide) == 1
    assert wide[0][-1] == "m=2"


def test_other_lines_untouched():
    text, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    assert "X4 a b vss rppd l=1.87u w=10u\n" in text
    assert "C0 a vss 1.5e-15\n" in text


def test_existing_multiplier_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=2.5u l=0.13u m=2\n"])


SIM = """* m against separate fingers
.lib {lib} mos_tt
vd  d  0 dc 0.05 ac 1
vd2 d2 0 dc 0.05 ac 1
vg  g  0 1.0
X1  d  g 0  0 sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0 m=3
X2a d2 g 0  0 sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X2b 0  g d2 0 sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X2c d2 g 0  0 sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
.control
op
print i(vd) i(vd2)
alter vg dc=0
ac lin 1 4e9 4e9
print imag(i(vd)) imag(i(vd2))
.endc
.end
"""


def test_multiplier_equals_separate_fingers(tmp_path):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert shutil.which("ngspice"), "ngspice is missing"
    shutil.copy(kit / ".spiceinit", tmp_path)
    deck = tmp_path / "m.sp"
    deck.write_text(SIM.format(lib=kit / "models" / "cornerMOSlv.lib"))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                         cwd=tmp_path, env=env)
    values = {}
    for line in run.stdout.splitlines():
        if "=" in line and line.strip().startswith(("i(", "imag(")):
            name, value = line.split("=")
            values.setdefault(name.strip(), []).append(float(value))
    assert len(values) == 4, run.stdout + run.stderr
    assert values["i(vd)"][0] == pytest.approx(values["i(vd2)"][0], rel=1e-6)
    assert values["imag(i(vd))"][0] == pytest.approx(values["imag(i(vd2))"][0], rel=1e-6)
