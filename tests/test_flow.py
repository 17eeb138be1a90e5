import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return flow.read_report(CASES / name)


# ROUTE

def test_route_takes_the_last_pass():
    assert flow.route_violations(case("flow_route.txt")) == 3


def test_route_refuses_a_log_without_a_count():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_cut.txt"))


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_2_route.log")


# SLACK

def test_slack_known_answer():
    slacks = flow.parse_slack(case("flow_slack_slow.txt"), "slow")
    assert slacks == {"setup": pytest.approx(9.1318, abs=1e-6), "hold": pytest.approx(-0.042, abs=1e-6)}


def test_slack_refuses_the_other_corner():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case("flow_slack_slow.txt"), "fast")


@pytest.mark.parametrize("name", ["flow_slack_garbled.txt", "flow_slack_no_hold.txt", "flow_slack_unconstrained.txt"])
def test_slack_refuses_a_bad_report(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case(name), "slow")


def test_slack_refuses_an_empty_report():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("", "slow")


def test_check_setup_clean():
    flow.check_setup_clean(case("flow_timing_clean.txt"))


def test_check_setup_refuses_unconstrained_ports():
    with pytest.raises(flow.FlowError, match="cmp_out"):
        flow.check_setup_clean(case("flow_timing_unconstrained.txt"))


def test_check_setup_refuses_a_log_without_its_section():
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean(case("flow_route.txt"))


# NETLIST

def test_netlist_counts_flops_behind_the_gate():
    instances = flow.parse_netlist(case("flow_netlist.txt"))
    assert len(instances) == 8
    # through a buffer and an inverter; a flop that samples the gated clock as data, and one on the free clock, do not count
    assert flow.gating_figures(instances) == (1, 2)


def test_netlist_keeps_escaped_names():
    instances = flow.parse_netlist(case("flow_netlist.txt"))
    gate = [pins for cell, name, pins in instances if name == "\\clock_gate.gate"]
    assert gate == [{"GATE": "enable", "CLK": "clk", "GCLK": "gated"}]


def test_netlist_without_gate_counts_none():
    text = case("flow_netlist.txt").replace("sg13g2_lgcp_1", "sg13g2_and2_1")
    assert flow.gating_figures(flow.parse_netlist(text)) == (0, 0)


@pytest.mark.parametrize("name", ["flow_netlist_cut.txt", "flow_netlist_positional.txt"])
def test_netlist_refuses_what_it_cannot_read(name):
    with pytest.raises(flow.FlowError):
        flow.parse_netlist(case(name))
