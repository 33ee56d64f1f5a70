"""Reading the correlator flow's reports."""

import json

import pytest

from jorwen.flow_bench import (BenchError, count_cells, read_area, read_drc, read_power, read_route,
                               read_slacks)

DRC_HEAD = ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n"
            " <categories><category><name>met1.1</name></category></categories>\n")
DRC_ITEM = (" <item><category>'met1.1'</category><cell>correlator</cell>"
            "<values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value><value>2</value></values></item>\n")

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.80e-06   6.00e-08   4.01e-10   2.86e-06  50.2%
Clock                  1.48e-06   9.49e-07   5.52e-11   2.42e-06  42.6%
----------------------------------------------------------------
Total                  4.46e-06   1.23e-06   1.06e-09   5.69e-06 100.0%
                          78.4%      21.6%       0.0%
"""

NETLIST = """module correlator (clk,
    wake);
 input clk;
 output wake;

 sky130_fd_sc_hd__dfrtp_1 \\bits[0]$_DFFE_PN0P_  (.CLK(clknet_2_0__leaf_clk),
    .D(_021_),
    .RESET_B(net25),
    .Q(\\bits[0] ));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__xor2_1 _101_ (.A(_031_), .B(_032_), .X(_033_));
endmodule
"""


def sta_log(corner, setup, hold):
    return f"Startpoint: data[0]\n   0.68   slack (MET)\nsetup {corner} {setup}\nhold {corner} {hold}\n"


def test_drc_items_counted():
    assert read_drc(DRC_HEAD + "<items>\n" + DRC_ITEM * 3 + "</items>\n</report-database>\n") == 3
    assert read_drc(DRC_HEAD + "<items>\n</items>\n</report-database>\n") == 0


def test_drc_garbled_or_without_items_fails():
    with pytest.raises(BenchError, match="unreadable"):
        read_drc(DRC_HEAD + "<items>\n" + DRC_ITEM)
    with pytest.raises(BenchError, match="no item list"):
        read_drc(DRC_HEAD + "</report-database>\n")
    with pytest.raises(BenchError):
        read_drc("DRC not supported on this platform\n")


def test_route_violations_read():
    metrics = {"detailedroute__route__drc_errors__iter:0": 27, "detailedroute__route__drc_errors": 4}
    assert read_route(json.dumps(metrics)) == 4
    with pytest.raises(BenchError, match="no count"):
        read_route(json.dumps({"detailedroute__route__drc_errors__iter:0": 27}))
    with pytest.raises(BenchError, match="unreadable"):
        read_route("{\"detailedroute__route__drc_errors\": ")


def test_worst_slack_in_both_orders():
    slow = sta_log("slow", "240.2148", "0.1859")
    fast = sta_log("fast", "245.7728", "-0.1026")
    for logs in ([slow, fast], [fast, slow]):
        worst, each = read_slacks(logs)
        assert worst == {"setup": 240.2148, "hold": -0.1026}
        assert each["hold"] == {"slow": 0.1859, "fast": -0.1026}
    worst, _ = read_slacks([sta_log("slow", "3.5", "0.4"), sta_log("fast", "-1.25", "0.9")])
    assert worst == {"setup": -1.25, "hold": 0.4}


def test_missing_or_garbled_slack_fails():
    with pytest.raises(BenchError, match="no setup slack at fast"):
        read_slacks([sta_log("slow", "1", "1")])
    with pytest.raises(BenchError, match="no hold slack at slow"):
        read_slacks([sta_log("slow", "1", "1").replace("hold slow 1", ""), sta_log("fast", "1", "1")])
    with pytest.raises(BenchError, match="unreadable"):
        read_slacks([sta_log("slow", "INF", "1"), sta_log("fast", "1", "1")])
    with pytest.raises(BenchError, match="unreadable"):
        read_slacks([sta_log("slow", "1", "n/a"), sta_log("fast", "1", "1")])


def test_power_total_in_microwatts():
    assert read_power(POWER) == pytest.approx(5.69)
    with pytest.raises(BenchError, match="0 total lines"):
        read_power(POWER.replace("Total ", "Sum "))
    with pytest.raises(BenchError, match="unreadable"):
        read_power(POWER.replace("5.69e-06", "5.69e-0x"))
    with pytest.raises(BenchError, match="2 total lines"):
        read_power(POWER + POWER)


def test_cells_counted():
    assert count_cells(NETLIST) == 3
    with pytest.raises(BenchError):
        count_cells("module correlator (clk);\nendmodule\n")
    with pytest.raises(BenchError):
        count_cells("")


def test_area_read():
    assert read_area(json.dumps({"finish__design__instance__area__stdcell": 2175.84})) == 2175.84
    with pytest.raises(BenchError):
        read_area(json.dumps({"finish__design__instance__area": 2175.84}))
    with pytest.raises(BenchError):
        read_area("garbled")
