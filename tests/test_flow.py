# ---------------------------------------------------------------------------
# test_flow.py  report parsers of the controller's OpenROAD flow
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from hoylc import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def routed_folder(tmp_path, netlist):
    results = flow.stage_folder(tmp_path, "results")
    results.mkdir(parents=True)
    shutil.copy(CASES / netlist, results / "6_final.v")
    return tmp_path


# ---------------------------------------------------------------------------
# Route metrics
# ---------------------------------------------------------------------------

def test_route_metrics_give_violations_and_antenna_pins():
    assert flow.route_figures(read("route_metrics.json")) == {"route_violations": 3, "antenna_violations": 2}


def test_route_metrics_without_a_key_are_refused():
    with pytest.raises(flow.FlowError, match="detailedroute__antenna__violating__pins"):
        flow.route_figures(read("route_no_pins.json"))


def test_garbled_route_metrics_are_refused():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.route_figures(read("route_garbled.json"))


@pytest.mark.parametrize("value", ['"0"', "-1", "1.5", "null", "true"])
def test_route_count_that_is_not_a_count_is_refused(value):
    text = read("route_metrics.json").replace('"detailedroute__route__drc_errors": 3', f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_figures(text)


# ---------------------------------------------------------------------------
# Timing reports
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, corner, slacks", [
    ("timing_slow.rpt", "slow", (11.215, 0.291)),
    ("timing_fast.rpt", "fast", (11.7, -0.042)),
])
def test_timing_report_gives_setup_and_hold(name, corner, slacks):
    assert flow.timing_figures(read(name), corner) == pytest.approx(slacks)


def test_garbled_timing_line_is_refused():
    with pytest.raises(flow.FlowError, match="line 2: cannot read"):
        flow.timing_figures(read("timing_garbled.rpt"), "slow")


def test_timing_report_without_hold_is_refused():
    with pytest.raises(flow.FlowError, match="no hold_ns"):
        flow.timing_figures(read("timing_no_hold.rpt"), "slow")


def test_timing_report_of_another_corner_is_refused():
    with pytest.raises(flow.FlowError, match="corner fast, not slow"):
        flow.timing_figures(read("timing_fast.rpt"), "slow")


def test_unconstrained_slack_is_refused():
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.timing_figures(read("timing_unconstrained.rpt"), "fast")


@pytest.mark.parametrize("text", ["", "corner = slow\nsetup_ns = 1.0\nsetup_ns = 2.0\nhold_ns = 0.1\n",
                                  "corner = slow\nsetup_ns = nan\nhold_ns = 0.1\n",
                                  "corner = slow\nsetup_ns = 1.0 ns\nhold_ns = 0.1\n"])
def test_empty_doubled_or_odd_timing_reports_are_refused(text):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text, "slow")


def test_missing_sta_report_is_an_error(tmp_path):
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.run_sta(tmp_path, "slow")


# ---------------------------------------------------------------------------
# Gate-level view
# ---------------------------------------------------------------------------

def test_gate_view_carries_the_generated_header(tmp_path):
    view = flow.gate_view(routed_folder(tmp_path, "final_small.v"))
    assert view.splitlines()[0] == flow.GENERATED
    assert view.split("\n", 1)[1] == read("final_small.v")


def test_current_gate_view_passes(tmp_path):
    work = routed_folder(tmp_path / "run", "final_small.v")
    committed = tmp_path / "gates.v"
    committed.write_text(flow.gate_view(work))
    flow.check_gates(work, committed)


def test_stale_gate_view_is_refused(tmp_path):
    work = routed_folder(tmp_path / "run", "final_small.v")
    committed = tmp_path / "gates.v"
    committed.write_text(flow.gate_view(work).replace("L_HI", "L_LO"))
    with pytest.raises(flow.FlowError, match="rtl/aac_ctrl_gates.v is stale, run make gates"):
        flow.check_gates(work, committed)


def test_netlist_without_the_controller_is_refused():
    with pytest.raises(flow.FlowError, match="no module aac_ctrl"):
        flow.netlist_body("module other (a);\n input a;\nendmodule\n")


def test_committed_gate_view_has_the_flow_header():
    assert flow.GATES.read_text().splitlines()[0] == flow.GENERATED


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_flow_without_its_scripts_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "run")


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow.main([])
    assert stop.value.code != 0
