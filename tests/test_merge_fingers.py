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


# ---------------------------------------------------------------- resistor bodies
STRIP = ROOT / "tests" / "cases" / "layout" / "one_strip.spice"

# kit rppd figures: area and edge capacitance, head length
CAX_F_UM2 = 90e-18
CPX_F_UM = 25e-18
LHEAD_UM = 0.86


def test_body_folded_into_both_ends():
    text, bodies = merge_fingers.fold_bodies(STRIP.read_text().splitlines(keepends=True))
    assert bodies == 1
    assert "X0 a b vss rppd l=10u w=2u a=0 p=0\n" in text
    assert not any("net_5_0_n1_0" in line for line in text)
    caps = {}
    for line in text:
        if line.startswith("C"):
            _, a, b, value = line.split()
            caps[tuple(sorted((a, b)))] = caps.get(tuple(sorted((a, b))), 0.0) + float(value)
    assert caps[("a", "vss")] == pytest.approx(1.64e-15 + 0.965e-15)
    assert caps[("b", "vss")] == pytest.approx(1.64e-15 + 0.965e-15)
    assert caps[("a", "b")] == pytest.approx(0.54e-15)


def test_body_without_owner_refused():
    lines = STRIP.read_text().splitlines(keepends=True)
    lines.insert(-1, "C5 net_9_0_n1_0 vss 1e-15\n")
    with pytest.raises(SystemExit):
        merge_fingers.fold_bodies(lines)


STRIP_SIM = """* strip capacitance counted once
.include {netlist}
.lib {lib} res_typ
vboth  both 0 dc 0 ac 1
vplain plain 0 dc 0 ac 1
vzero  d1 0 dc 1
vmodel d2 0 dc 1
xmerged both both 0 one_strip
xplain  plain plain 0 rppd l=10u w=2u
xr1     d1 0 0 rppd l=10u w=2u a=0 p=0
xr2     d2 0 0 rppd l=10u w=2u
.control
op
print i(vzero) i(vmodel)
ac lin 1 1e9 1e9
print imag(i(vboth))/(2*pi*1e9) imag(i(vplain))/(2*pi*1e9)
.endc
.end
"""


def test_strip_capacitance_against_kit_formula(tmp_path):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert shutil.which("ngspice"), "ngspice is missing"
    shutil.copy(kit / ".spiceinit", tmp_path)
    text, _ = merge_fingers.fold_bodies(STRIP.read_text().splitlines(keepends=True))
    (tmp_path / "strip.spice").write_text("".join(text))
    deck = tmp_path / "strip.sp"
    deck.write_text(STRIP_SIM.format(netlist=tmp_path / "strip.spice", lib=kit / "models" / "cornerRES.lib"))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                         cwd=tmp_path, env=env)
    values = []
    for line in run.stdout.splitlines():
        if "=" in line and line.strip().startswith(("i(", "imag(")):
            values.append(float(line.split("=")[1]))
    assert len(values) == 4, run.stdout + run.stderr
    zero, model, merged, plain = values

    # resistance of the postsim=0 model kept
    assert zero == pytest.approx(model, rel=1e-9)

    # the plain strip carries the kit's own area and edge capacitance
    area_um2 = (10 + LHEAD_UM) * 2
    edge_um = 2 * (10 + LHEAD_UM + 2)
    kit_total = CAX_F_UM2 * area_um2 + CPX_F_UM * edge_um
    assert -plain == pytest.approx(kit_total, rel=0.02)

    # the merged strip carries the extraction alone, each part once
    extracted = 2 * 1.64e-15 + 1.93e-15
    assert -merged == pytest.approx(extracted, rel=0.01)

    # the floating body lies near the kit's formula for the body alone
    body_kit = CAX_F_UM2 * 10 * 2 + CPX_F_UM * 2 * 10
    assert 0.75 < 1.93e-15 / body_kit < 1.25
