# ----------------------------------------------------------------------------
# test_layout_sizes.py  chain layout sizes read from the cells
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sizes():
    spec = importlib.util.spec_from_file_location("sizes", ROOT / "layout" / "sizes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_shunt_section_has_no_series_part(sizes):
    found = sizes.section("att_t1")
    assert found["kind"] == "shunt"
    assert "mse" not in found and found["rgs"] is None
    assert [strip[2:] for strip in found["r2"]] == [("line", "drain")]
    assert found["msh"][2] % 2 == 0
    assert found["cph"] is not None


def test_shunt_sections_bring_out_their_series_gates(sizes, tmp_path, monkeypatch):
    target = tmp_path / "att_chain_sizes.tcl"
    monkeypatch.setattr("sys.argv", ["sizes.py", str(target)])
    sizes.main()
    lines = {line.split()[1]: line for line in target.read_text().splitlines() if line.startswith("set section(")}
    assert "in rfout out rfout gs gs1 gp gp1" in lines["section(xt1)"]
    assert "in rfout out rfout gs gs0 gp gp0" in lines["section(xt0p5)"]
    assert "kind t" in lines["section(xt4)"]
