# ============================================================
# test_logic_flow.py  Tests of the stock flow's report readers
# ============================================================
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_flow.py"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402

FIGURES = logic_flow.CORNER_FIGURES


def case(name):
    return (CASES / name).read_text()


# Corner figures
def test_corner_figures_known_answer():
    slow = logic_flow.read_figures(case("logic_flow_slow.log"), FIGURES)
    fast = logic_flow.read_figures(case("logic_flow_fast.log"), FIGURES)
    assert slow["setup_slack_ns"] == pytest.approx(2420.3810, abs=1e-4)
    assert slow["hold_slack_ns"] == pytest.approx(0.3354, abs=1e-4)
    assert fast["setup_slack_ns"] == pytest.approx(2420.8549, abs=1e-4)
    assert fast["hold_slack_ns"] == pytest.approx(0.1122, abs=1e-4)
    assert fast["strobe_hold_slack_ns"] == pytest.approx(0.1122, abs=1e-4)
    assert fast["strobe_setup_slack_ns"] == pytest.approx(4842.0977, abs=1e-4)
    assert slow["cells"] == 171
    assert slow["die_area_um2"] == pytest.approx(19600.0)
    assert slow["untimed_ends"] == 0


@pytest.mark.parametrize("name, message", [
    ("logic_flow_garbled.log", "not a number"),
    ("logic_flow_missing.log", "missing figures: hold_slack_ns"),
    ("logic_flow_infinite.log", "not finite"),
    ("logic_flow_twice.log", "printed twice"),
])
def test_corner_figures_bad_input_fails(name, message):
    with pytest.raises(FlowError, match=message):
        logic_flow.read_figures(case(name), FIGURES)


def test_corner_figures_empty_fails():
    with pytest.raises(FlowError, match="missing figures"):
        logic_flow.read_figures("", FIGURES)


# Worst over the corners
@pytest.mark.parametrize("values", [(0.3354, 0.1122), (0.1122, 0.3354)])
def test_worst_hold_either_order(values):
    assert logic_flow.worst(values) == 0.1122


@pytest.mark.parametrize("values", [(-0.05, 2420.4), (2420.4, -0.05)])
def test_worst_negative_slack_either_order(values):
    assert logic_flow.worst(values) == -0.05


# Route
def test_route_counts_known_answer():
    violations, antenna_nets = logic_flow.route_counts(
        case("logic_flow_drc_two.rpt"), case("logic_flow_route.log"))
    assert (violations, antenna_nets) == (2, 1)


def test_clean_route_counts_zero():
    clean_log = case("logic_flow_route.log").replace("violations = 2.", "violations = 0.")
    assert logic_flow.route_counts("", clean_log)[0] == 0


def test_report_and_log_disagree_fails():
    with pytest.raises(FlowError, match="log ends at 2 violations, its report lists 0"):
        logic_flow.route_counts("", case("logic_flow_route.log"))


def test_garbled_router_report_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        logic_flow.count_route_violations(case("logic_flow_drc_garbled.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="no line matches"):
        logic_flow.route_counts("", case("logic_flow_route_unfinished.log"))


def test_route_without_antenna_check_fails():
    log = "\n".join(line for line in case("logic_flow_route.log").splitlines()
                    if "ANT-0002" not in line)
    with pytest.raises(FlowError, match="ANT-0002"):
        logic_flow.route_counts(case("logic_flow_drc_two.rpt"), log)


# The flow's printed settings
def test_make_values_known_answer():
    values = logic_flow.read_make_values(case("logic_flow_print.log"),
                                         ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
    assert values["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert values["FAST_LIB_FILES"].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_make_value_missing_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        logic_flow.read_make_values("SLOW_LIB_FILES: a.lib\nFAST_LIB_FILES: \n",
                                    ("SLOW_LIB_FILES", "FAST_LIB_FILES"))


# Tools
def test_failed_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="failed"):
        logic_flow.run(["false"], tmp_path / "log", tmp_path, dict(os.environ))


def test_missing_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot run"):
        logic_flow.run(["nyalux-no-such-tool"], tmp_path / "log", tmp_path, dict(os.environ))


def test_guard_stops_a_hung_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_flow, "GUARD_S", 1)
    start = time.monotonic()
    with pytest.raises(FlowError, match="hung"):
        logic_flow.run(["sh", "-c", "sleep 30"], tmp_path / "log", tmp_path, dict(os.environ))
    assert time.monotonic() - start < 10


# Strobe checks of the timing session, on small netlists at the fast corner (100 ns)
def strobe_slacks(netlist):
    env = dict(os.environ, STROBES_NETLIST=netlist)
    result = subprocess.run(["sta", "-no_splash", "-exit",
                             str(CASES / "logic_flow_strobes.tcl")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    slacks = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 5 and words[1] == "setup" and words[3] == "hold":
            slacks[words[0]] = (float(words[2]), float(words[4]))
    assert sorted(slacks) == ["CMP", "CNT", "SCK", "XFR"]
    return slacks


def test_strobe_enables_in_phase_pass():
    slacks = strobe_slacks("logic_flow_strobes.v")
    for port in ("CMP", "CNT"):
        setup, hold = slacks[port]
        assert 45 < setup < 50      # half a period less clock to Q
        assert 0 < hold < 1         # clock to Q past the closing edge


def test_strobe_enable_on_opening_edge_fails():
    # An AND gate and a NOR gate each fed from the edge that opens them
    slacks = strobe_slacks("logic_flow_strobes.v")
    for port in ("XFR", "SCK"):
        setup, _ = slacks[port]
        assert -1 < setup < 0


def test_strobe_gate_clocked_late_fails_hold():
    slacks = strobe_slacks("logic_flow_strobes_late.v")
    for port in ("XFR", "SCK"):
        setup, hold = slacks[port]
        assert 45 < setup < 51
        assert -1 < hold < 0
    for port in ("CMP", "CNT"):
        assert 0 < slacks[port][1] < 1


# The bench itself, before it reaches the flow
def test_no_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "no run folder" in result.stderr
    assert result.stdout == ""


def test_no_flow_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert result.stdout == ""


def test_the_flow_starts_as_a_make_of_its_own():
    env = logic_flow.flow_environment({"MAKEFLAGS": " -j2 --jobserver-auth=fifo:/tmp/x",
                                       "MAKELEVEL": "1", "MFLAGS": "-j2",
                                       "PATH": "/usr/bin", "TMPDIR": "/a/long/folder"})
    assert env == {"PATH": "/usr/bin", "TMPDIR": "/tmp"}
