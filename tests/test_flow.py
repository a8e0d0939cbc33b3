import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_router_count_is_the_last_iteration():
    assert flow.router_violations(case("flow_route.log"), case("flow_drc.rpt")) == 3


def test_router_count_must_match_its_report():
    with pytest.raises(FlowError, match="lists 0"):
        flow.router_violations(case("flow_route.log"), "")


def test_router_log_without_count():
    with pytest.raises(FlowError, match="no violation count"):
        flow.router_violations(case("garbled.txt"), "")


def test_antenna_nets_are_counted():
    assert flow.antenna_violations(case("flow_netlist.log")) == 2
    assert flow.antenna_violations(case("flow_netlist_buffered.log")) == 0


def test_antenna_check_missing():
    with pytest.raises(FlowError, match="check_antennas"):
        flow.antenna_violations(case("flow_timing.log"))


def test_worst_slacks_keep_their_sign():
    setup, hold = flow.worst_slacks(case("flow_timing.log"))
    assert setup == pytest.approx(16.6645)
    assert hold == pytest.approx(-0.1234)


def test_unconstrained_design_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        flow.worst_slacks(case("flow_timing_unconstrained.log"))


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt"])
def test_missing_slack_fails(name):
    with pytest.raises(FlowError, match="worst max slack"):
        flow.worst_slacks(case(name))


def test_clock_pin_on_the_and_gate():
    assert flow.check_clock_pin(case("flow_netlist.log")) == "u23"


def test_clock_buffer_fails():
    with pytest.raises(FlowError, match="clkbuf_8"):
        flow.check_clock_pin(case("flow_netlist_buffered.log"))


def test_clock_pin_with_a_second_load_fails():
    text = case("flow_netlist.log") + "clock pin u24 sky130_fd_sc_hd__dfrtp_1 CLK INPUT\n"
    with pytest.raises(FlowError, match="2 cell pins"):
        flow.check_clock_pin(text)


def test_clock_pin_report_missing():
    with pytest.raises(FlowError, match="ports"):
        flow.check_clock_pin(case("flow_timing.log"))


def test_and_gate_without_en_fails():
    text = case("flow_netlist.log").replace("gate pin B en", "gate pin B n3")
    with pytest.raises(FlowError, match="not clk with en"):
        flow.check_clock_pin(text)


NETLIST = """
  sky130_fd_sc_hd__conb_1 u0 (
    .HI(n0)
  );
  sky130_fd_sc_hd__and2_1 u23 (
    .A(clk),
    .B(en),
    .X(gated_clock)
  );
  sky130_fd_sc_hd__dfrtp_1 u24 (
  sky130_fd_sc_hd__dfrtp_1 u25 (
"""


def test_cells_are_counted():
    assert flow.cells(NETLIST) == Counter({"sky130_fd_sc_hd__dfrtp_1": 2, "sky130_fd_sc_hd__conb_1": 1,
                                           "sky130_fd_sc_hd__and2_1": 1})
    with pytest.raises(FlowError, match="no kit cell"):
        flow.cells(case("garbled.txt"))


def test_renamed_tie_cell_passes():
    flow.compare_cells(flow.cells(NETLIST), flow.cells(NETLIST.replace(" u0 (", " u25_1 (")))


def test_added_or_resized_cells_fail():
    simulated = flow.cells(NETLIST)
    buffered = flow.cells(NETLIST + "  sky130_fd_sc_hd__clkbuf_8 clkbuf_0_gated_clock (\n")
    with pytest.raises(FlowError, match="clkbuf_8 0 -> 1"):
        flow.compare_cells(simulated, buffered)
    resized = flow.cells(NETLIST.replace("and2_1", "and2_4"))
    with pytest.raises(FlowError, match="and2_1 1 -> 0"):
        flow.compare_cells(simulated, resized)


def test_views_come_from_the_configuration():
    config = (Path(__file__).resolve().parents[1] / "flow" / "config.mk").read_text()
    libs = flow.corner_libs(config)
    assert libs["slow"].name.startswith("sky130_fd_sc_hd__ss_")
    assert libs["fast"].name.startswith("sky130_fd_sc_hd__ff_")
    with pytest.raises(FlowError, match="fast view"):
        flow.corner_libs(config.replace("FAST_LIB_FILES", "TYPICAL_LIB_FILES"))
