"""Logic bench and flow figures"""

import json
import math
import sys
from pathlib import Path

import pytest

from cliset import logic

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import netlist_spice  # noqa: E402

BENCH_LOG = """chopgen_tb: reset from power-up
chopgen_tb: FAIL at 325.000 us: rs fell 300.000 us after the release, under four periods
reset_unknown = 2
failures = 3
chopgen_tb: done
"""

TIMING = """worst slack max 49998.4922
worst slack min 0.1433
"""


def test_bench_counts_known_answer():
    assert logic.bench_counts(BENCH_LOG) == {"failures": 3, "reset_unknown": 2}


def test_bench_counts_rejects_bad_logs():
    with pytest.raises(ValueError, match="did not finish"):
        logic.bench_counts(BENCH_LOG.replace("chopgen_tb: done", ""))
    with pytest.raises(ValueError, match="no reset_unknown"):
        logic.bench_counts(BENCH_LOG.replace("reset_unknown = 2\n", ""))
    with pytest.raises(ValueError, match="not a count"):
        logic.bench_counts(BENCH_LOG.replace("failures = 3", "failures = x"))
    with pytest.raises(ValueError, match="twice"):
        logic.bench_counts(BENCH_LOG + "failures = 0\n")


def test_worst_slack_known_answer():
    assert logic.worst_slack(TIMING, "max") == pytest.approx(49998.4922)
    assert logic.worst_slack(TIMING, "min") == pytest.approx(0.1433)
    assert logic.worst_slack("worst slack min -0.0210\n", "min") == pytest.approx(-0.021)


def test_worst_slack_rejects_bad_reports():
    with pytest.raises(ValueError, match="found 0"):
        logic.worst_slack("", "max")
    with pytest.raises(ValueError, match="found 2"):
        logic.worst_slack(TIMING + TIMING, "min")
    with pytest.raises(ValueError, match="no path is timed"):
        logic.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(ValueError, match="not a number"):
        logic.worst_slack("worst slack max 4.5ns\n", "max")
    with pytest.raises(ValueError, match="unknown check"):
        logic.worst_slack(TIMING, "setup")


def test_lowest_slack_in_both_orders():
    assert logic.lowest([0.31, 0.14], 1e5) == pytest.approx(0.14)
    assert logic.lowest([0.14, 0.31], 1e5) == pytest.approx(0.14)
    assert logic.lowest([-0.2, 0.5], 1e5) == pytest.approx(-0.2)
    assert logic.lowest([0.5, -0.2], 1e5) == pytest.approx(-0.2)


def test_lowest_slack_rejects_untimed():
    with pytest.raises(ValueError, match="no slack"):
        logic.lowest([], 1e5)
    with pytest.raises(ValueError, match="beyond"):
        logic.lowest([0.1, 1e30], 1e5)
    with pytest.raises(ValueError, match="beyond"):
        logic.lowest([math.nan], 1e5)


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors__iter:0": 6, "detailedroute__route__drc_errors": 0}
    assert logic.route_violations(json.dumps(metrics)) == 0
    assert logic.route_violations(json.dumps({"detailedroute__route__drc_errors": 4})) == 4
    with pytest.raises(ValueError, match="no detailedroute"):
        logic.route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 6}))
    with pytest.raises(ValueError, match="not JSON"):
        logic.route_violations('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ValueError, match="not a count"):
        logic.route_violations(json.dumps({"detailedroute__route__drc_errors": "N/A"}))


def test_cells_of_netlist_and_layout_match():
    verilog = """module chopgen (clk);
  sg13g2_inv_1 u_clk_inv (.Y(clk_n), .A(clk));
  sg13g2_dlygate4sd2_1 \\gap[0].u_p1_dly  (.X(a), .A(b));
endmodule
"""
    listing = "cell gap\\[0\\].u_p1_dly sg13g2_dlygate4sd2_1 0\ncell u_clk_inv sg13g2_inv_1 1\n"
    placed, unpowered = logic.placed_cells(listing)
    assert placed == logic.netlist_cells(verilog)
    assert unpowered == 1
    with pytest.raises(ValueError, match="empty"):
        logic.placed_cells("worst slack max 1.0\n")
    with pytest.raises(ValueError, match="garbled"):
        logic.placed_cells("cell u_clk_inv sg13g2_inv_1\n")


KIT_PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_tiehi": ["L_HI", "VDD", "VSS"]}


def test_netlist_spice_puts_supplies_and_names_bits():
    text = """* written by Yosys
.SUBCKT chopgen clk trim.1 trim.0 tr.0
X0 settle.2 clk open_pin_0 open_pin_1 sg13g2_inv_1
X1 tr.0 trim.0 open_pin_2 open_pin_3 sg13g2_inv_1
X2 _0_ open_pin_4 open_pin_5 sg13g2_tiehi
.ENDS chopgen
"""
    ports, lines = netlist_spice.convert(text, "chopgen", KIT_PINS)
    assert ports == ["clk", "trim1", "trim0", "tr0"]
    assert lines == [
        "X0 settle_2 clk vdd vss sg13g2_inv_1",
        "X1 tr0 trim0 vdd vss sg13g2_inv_1",
        "X2 n0 vdd vss sg13g2_tiehi",
    ]


def test_netlist_spice_rejects_open_pins_and_constants():
    header = ".SUBCKT chopgen clk\n"
    with pytest.raises(netlist_spice.NetlistError, match="unconnected"):
        netlist_spice.convert(header + "X0 open_pin_0 clk open_pin_1 open_pin_2 sg13g2_inv_1\n", "chopgen", KIT_PINS)
    with pytest.raises(netlist_spice.NetlistError, match="constant"):
        netlist_spice.convert(header + "X0 a const_one open_pin_1 open_pin_2 sg13g2_inv_1\n", "chopgen", KIT_PINS)
    with pytest.raises(netlist_spice.NetlistError, match="port-to-port"):
        netlist_spice.convert(header + "V0 a clk DC 0\n", "chopgen", KIT_PINS)
    with pytest.raises(netlist_spice.NetlistError, match="no .SUBCKT"):
        netlist_spice.convert("X0 a clk open_pin_1 open_pin_2 sg13g2_inv_1\n", "chopgen", KIT_PINS)
    with pytest.raises(netlist_spice.NetlistError, match="nodes for"):
        netlist_spice.convert(header + "X0 a clk sg13g2_inv_1\n", "chopgen", KIT_PINS)


import event_view  # noqa: E402

CHOPGEN = """* chopgen: Yosys netlist on sg13g2 standard cells
* 3 cells and 28 transistors.

.subckt chopgen clk rst_n rs rsb vdd vss
X1 rsb clk n0 rst_n vdd vss sg13g2_dfrbpq_1
X2 rs rsb vdd vss sg13g2_inv_1
X3 n0 vdd vss sg13g2_tiehi
.ends
"""


def test_event_view_replaces_every_flop():
    text, flops = event_view.event_view(CHOPGEN, "chopgen", "chopgen_event")
    assert flops == 1
    assert ".subckt chopgen_event clk rst_n rs rsb vdd vss" in text
    assert "X1 rsb clk n0 rst_n vdd vss chopgen_flop" in text
    assert "X2 rs rsb vdd vss sg13g2_inv_1" in text
    # The transistor view's cell count does not carry over
    assert "28 transistors" not in text


def test_event_view_rejects_other_netlists():
    with pytest.raises(event_view.ViewError, match="no .subckt"):
        event_view.event_view(CHOPGEN, "logic", "chopgen_event")
    with pytest.raises(event_view.ViewError, match="no sg13g2_dfrbpq_1"):
        event_view.event_view(CHOPGEN.replace("sg13g2_dfrbpq_1", "sg13g2_inv_1"), "chopgen", "chopgen_event")
    with pytest.raises(event_view.ViewError, match="pin count"):
        event_view.event_view(CHOPGEN.replace("X1 rsb clk n0", "X1 rsb clk"), "chopgen", "chopgen_event")
