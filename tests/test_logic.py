# ---------------------------------------------------------------------------
# test_logic.py  Icarus benches and generated netlist of the controller
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from hoylc import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"


def test_figure_reads_one_value():
    assert logic.figure(["failure at 5 ns: x", "failures = 3", "bench complete"], "failures") == 3


@pytest.mark.parametrize("lines", [[], ["failures = 1", "failures = 2"], ["failures = x"]])
def test_figure_refuses_none_two_or_garbled(lines):
    with pytest.raises(logic.LogicError):
        logic.figure(lines, "failures")


def test_bench_that_stops_early_is_an_error(tmp_path):
    with pytest.raises(logic.LogicError, match="stopped before its end"):
        logic.run_bench(CASES / "stops_early_tb.sv", "rtl", tmp_path)


def test_missing_bench_is_an_error(tmp_path):
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.run_bench(CASES / "no_such_tb.sv", "rtl", tmp_path)


def test_unknown_view_is_an_error():
    with pytest.raises(logic.LogicError):
        logic.sources("netlist")


@pytest.mark.parametrize("view", ["rtl", "gates"])
def test_self_checking_bench_passes(view, tmp_path):
    lines = logic.run_bench(logic.BENCHES["failures"], view, tmp_path)
    assert logic.figure(lines, "failures") == 0


def test_planted_polarity_slip_is_caught(tmp_path):
    patched = tmp_path / "aac_ctrl.sv"
    patched.write_text(logic.RTL.read_text())
    subprocess.run(["patch", "-s", str(patched), str(ROOT / "tests" / "faults" / "aac_cmp_polarity.patch")], check=True)
    lines = logic.run_bench(logic.BENCHES["failures"], "rtl", tmp_path, rtl=patched)
    assert logic.figure(lines, "failures") > 0


def test_comparator_deciding_on_the_rising_edge_is_caught(tmp_path):
    bench = tmp_path / "aac_ctrl_tb.sv"
    bench.write_text(logic.BENCHES["failures"].read_text())
    subprocess.run(["patch", "-s", str(bench), str(CASES / "rising_edge_comparator.patch")], check=True)
    lines = logic.run_bench(bench, "rtl", tmp_path)
    assert logic.figure(lines, "failures") > 0
    assert any(line.startswith("failure ") and "found code" in line for line in lines)


def test_flops_cleared_by_traces_buffers_inverters_and_assigns():
    netlist = (CASES / "en_cleared_twice.v").read_text()
    assert logic.flops_cleared_by(netlist, "en") == ["\\en_sync[0]$_DFF_PN0_", "\\en_sync[1]$_DFF_PN0_"]
    assert logic.flops_cleared_by(netlist, "aac") == []


def test_gates_clear_only_the_first_en_flop_from_en():
    assert len(logic.flops_cleared_by(logic.GATES.read_text(), "en")) == 1
