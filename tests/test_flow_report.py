# ----------------------------------------------------------------------------
# test_flow_report.py  route reports and parasitics of the routed sequencer
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow_report = load("flow_report", ROOT / "flow" / "flow_report.py")
netlist_spice = load("netlist_spice", ROOT / "rtl" / "netlist_spice.py")

# ---------------------------------------------------------------- check session
def test_check_log_known_answer():
    figures = flow_report.parse_check_log((CASES / "check_slow.log").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(6.8473)
    assert figures["hold_slack_ns"] == pytest.approx(0.4107)
    assert figures["unrouted_nets"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["cells"] == 88
    assert figures["core_area_um2"] == pytest.approx(3265.92)
    assert figures["code_setup_slack_ns"] == pytest.approx(7.8180)
    assert figures["code_hold_slack_ns"] == pytest.approx(1.6742)


def test_code_window_from_the_sdc():
    period, delay = flow_report.parse_input_delay((ROOT / "flow" / "sequencer.sdc").read_text())
    assert (period, delay) == (pytest.approx(10.0), pytest.approx(2.0))
    corners = {"slow": {"code_setup_slack_ns": 7.818, "code_hold_slack_ns": 1.674},
               "fast": {"code_setup_slack_ns": 7.9, "code_hold_slack_ns": 1.9}}
    setup, hold = flow_report.code_window(corners, period, delay)
    assert setup == pytest.approx(0.182)
    assert hold == pytest.approx(0.326)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.4107", "worst slack min n/a"),
    ("worst slack max 6.8473\n", ""),
    ("antenna_violations 0", "antenna_violations"),
    ("Found 0 unannotated", "Found 3 unannotated"),
    ("check_setup end", "Warning: There is 1 unclocked register/latch pin.\ncheck_setup end"),
    ("worst slack max 6.8473", "worst slack max 1e+30"),
    ("code slack min 1.6742\n", ""),
])
def test_check_log_garbled(old, new):
    text = (CASES / "check_slow.log").read_text()
    assert old in text
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_check_log(text.replace(old, new))


def test_check_log_empty():
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_check_log("")


# ---------------------------------------------------------------- router reports
def test_route_log_takes_last_iteration():
    assert flow_report.parse_route_log((CASES / "route.log").read_text()) == 0


def test_route_log_without_count():
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_route_log("[INFO DRT-0194] Start detail routing.\n")


def test_drc_report_markers():
    assert flow_report.parse_drc_report((CASES / "drc.rpt").read_text()) == 4
    assert flow_report.parse_drc_report("") == 0


def test_drc_report_garbled():
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_drc_report("Segmentation fault\n")


def test_missing_flow_prints_no_figure(tmp_path):
    done = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "flow_report.py"), "--flow", str(tmp_path / "none"),
         "--out", str(tmp_path)],
        capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


# ---------------------------------------------------------------- parasitics
def test_spef_known_answer():
    caps = netlist_spice.read_spef(CASES / "nets.spef")
    assert caps == pytest.approx({"clk": 6.51548e-15, "count[0]": 4.24448e-15, "code[1]": 2.21585e-15})


def test_spef_without_unit(tmp_path):
    text = (CASES / "nets.spef").read_text().replace("*C_UNIT 1 PF\n", "")
    (tmp_path / "bad.spef").write_text(text)
    with pytest.raises(ValueError):
        netlist_spice.read_spef(tmp_path / "bad.spef")


def test_spef_without_nets(tmp_path):
    (tmp_path / "empty.spef").write_text("*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n")
    with pytest.raises(ValueError):
        netlist_spice.read_spef(tmp_path / "empty.spef")
