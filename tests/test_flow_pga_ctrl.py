"""Flow result parsing tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_pga_ctrl  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Known timing results
@pytest.mark.parametrize("name, setup, hold", [
    ("flow_timing_slow.txt", 1.1367, 5.1341),
    ("flow_timing_negative.txt", -0.2150, 0.0831),
])
def test_slacks_are_read(name, setup, hold):
    assert flow_pga_ctrl.read_slacks(case(name)) == {"setup_slack_ns": setup, "hold_slack_ns": hold}


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_path.txt", "no path was timed"),
    ("flow_timing_garbled.txt", "garbled"),
    ("flow_timing_cut.txt", "no result line for hold_slack_ns"),
])
def test_bad_timing_output_fails(name, message):
    with pytest.raises(flow_pga_ctrl.FlowError, match=message):
        flow_pga_ctrl.read_slacks(case(name))


# Known router logs, the last count standing
@pytest.mark.parametrize("name, expected", [
    ("flow_route_clean.txt", 0),
    ("flow_route_repaired.txt", 0),
    ("flow_route_left.txt", 4),
])
def test_route_violations_are_read(name, expected):
    assert flow_pga_ctrl.read_route_violations(case(name)) == expected


@pytest.mark.parametrize("name, message", [
    ("flow_route_garbled.txt", "garbled"),
    ("flow_route_cut.txt", "no violation count"),
])
def test_bad_router_log_fails(name, message):
    with pytest.raises(flow_pga_ctrl.FlowError, match=message):
        flow_pga_ctrl.read_route_violations(case(name))


# Delay gates of the late phase copies in the final netlist
def test_delay_gates_are_found():
    assert flow_pga_ctrl.check_delay_gates(case("flow_final_netlist.v")) == 6


@pytest.mark.parametrize("name, message", [
    ("flow_final_netlist_lost.v", "lost the delay gate phi1e_delay_second"),
    ("flow_final_netlist_resized.v", "phi1_delay_third became sg13g2_dlygate4sd1_1"),
    ("flow_timing_slow.txt", "lost the delay gate phi1_delay_first"),
])
def test_missing_delay_gate_fails(name, message):
    with pytest.raises(flow_pga_ctrl.FlowError, match=message):
        flow_pga_ctrl.check_delay_gates(case(name))
