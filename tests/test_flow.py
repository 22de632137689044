# Flow bench report readers

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bilrot.benches.flow import (  # noqa: E402
    FlowError, antenna_count, cell_count, klayout_drc_count, route_drc_count, worst_of, worst_slacks)

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# Detailed-route DRC

def test_route_clean_takes_the_last_count():
    assert route_drc_count(case("flow_route_clean.log"), "") == 0


def test_route_violations_match_the_report():
    count = route_drc_count(case("flow_route_dirty.log"), case("flow_route_drc.rpt"))
    print(f"route DRC: {count} violations")
    assert count == 5


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="counts 0"):
        route_drc_count(case("flow_route_clean.log"), case("flow_route_drc.rpt"))


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="unknown line"):
        route_drc_count(case("flow_route_clean.log"), case("flow_route_drc_garbled.rpt"))


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="DRT-0199"):
        route_drc_count(case("flow_route_drc.rpt"), "")


# Antennas

def test_antenna_takes_the_last_check():
    assert antenna_count(case("flow_route_clean.log")) == 0
    assert antenna_count(case("flow_route_dirty.log")) == 2


def test_antenna_check_missing_fails():
    with pytest.raises(FlowError, match="ANT-0002"):
        antenna_count(case("flow_route_drc.rpt"))


# KLayout DRC

def test_klayout_markers_are_counted():
    assert klayout_drc_count(case("flow_klayout_clean.lyrdb")) == 0
    assert klayout_drc_count(case("flow_klayout_dirty.lyrdb")) == 3


def test_truncated_klayout_report_fails():
    with pytest.raises(FlowError, match="not readable"):
        klayout_drc_count(case("flow_klayout_truncated.lyrdb"))


def test_klayout_report_without_items_fails():
    with pytest.raises(FlowError, match="items"):
        klayout_drc_count("<report-database><categories/></report-database>")


# Slack

def test_slack_of_met_paths():
    setup, hold = worst_slacks(case("flow_sta_met.rpt"))
    print(f"met report: setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(13.99, abs=1e-4)
    assert hold == pytest.approx(1.0103, abs=1e-4)


def test_slack_of_a_violated_path_keeps_its_sign():
    setup, hold = worst_slacks(case("flow_sta_violated.rpt"))
    print(f"violated report: setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(-0.25, abs=1e-4)
    assert hold == pytest.approx(1.0103, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("flow_sta_truncated.rpt", "no path type or slack"),
    ("flow_sta_mislabelled.rpt", "calls a slack"),
    ("flow_sta_nopaths.rpt", "no paths"),
    ("flow_sta_setup_only.rpt", "no hold path"),
])
def test_unusable_timing_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        worst_slacks(case(name))


def test_missing_timing_report_fails():
    with pytest.raises(FlowError, match="no setup path"):
        worst_slacks("")


# Worst corner

@pytest.mark.parametrize("per_corner", [{"slow": 1.0103, "fast": 0.3185}, {"fast": 0.3185, "slow": 1.0103}])
def test_worst_corner_in_either_order(per_corner):
    assert worst_of(per_corner) == ("fast", 0.3185)


@pytest.mark.parametrize("per_corner", [{"slow": -0.25, "fast": 15.35}, {"fast": 15.35, "slow": -0.25}])
def test_negative_slack_is_the_worst(per_corner):
    assert worst_of(per_corner) == ("slow", -0.25)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_of({})


# Netlist

def test_cells_are_counted():
    netlist = ("module bilrot_ctrl (clk);\n input clk;\n wire _01_;\n"
               " sky130_fd_sc_hd__dfrtp_1 \\code[0]$_DFFE_PN0P_  (.CLK(clk),\n    .Q(_01_));\n"
               " sky130_fd_sc_hd__nor2_1 _52_ (.A(_01_),\n    .Y(_02_));\nendmodule\n")
    assert cell_count(netlist) == 2
