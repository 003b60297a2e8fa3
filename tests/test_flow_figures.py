import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

SLACK = """slow setup 3.2727
slow hold 0.4961
fast setup 3.7941
fast hold 0.1135
"""
NETLIST = """module antsw_seq (clk);
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(enable),
    .GCLK(gated_clk),
    .CLK(clk));
endmodule
"""
SDC = """create_clock -name clk -period 38.4600 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""
DRC_ENTRY = """  violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 5.2 ) - ( 10.3, 5.4 ) on Layer met1
"""


# RUN FOLDER OF A FINISHED FLOW

def write_run(work, slack=SLACK, setup_ws=3.27268, hold_ws=0.11354, drc=0, drc_listed=None,
              antenna=0, netlist=NETLIST, sdc=SDC):
    design = Path("sky130hd") / "antsw_seq" / "base"
    reports, logs, results = (work / part / design for part in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(slack)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": drc,
         "detailedroute__antenna__violating__pins": antenna}))
    listed = drc if drc_listed is None else drc_listed
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * listed)
    (results / "6_final.v").write_text(netlist)
    (results / "6_final.sdc").write_text(sdc)
    return work


def figure_lines(capsys):
    return [line for line in capsys.readouterr().out.splitlines() if " = " in line]


def test_clean_run_prints_worst_of_both_corners(tmp_path, capsys):
    assert flow_figures.main([str(write_run(tmp_path))]) == 0
    assert figure_lines(capsys) == [
        "setup_slack_ns = 3.2727", "hold_slack_ns = 0.1135", "violations = 0"]


@pytest.mark.parametrize("slow, fast", [(-0.25, 1.5), (1.5, -0.25)])
def test_worst_setup_in_either_corner(tmp_path, capsys, slow, fast):
    slack = f"slow setup {slow:.4f}\nslow hold 0.3000\nfast setup {fast:.4f}\nfast hold 0.2000\n"
    work = write_run(tmp_path, slack=slack, setup_ws=-0.25, hold_ws=0.2)
    assert flow_figures.main([str(work)]) == 0
    assert figure_lines(capsys)[:2] == ["setup_slack_ns = -0.2500", "hold_slack_ns = 0.2000"]


@pytest.mark.parametrize("slow, fast", [(0.02, 0.9), (0.9, 0.02)])
def test_worst_hold_in_either_corner(tmp_path, capsys, slow, fast):
    slack = f"slow setup 5.0000\nslow hold {slow:.4f}\nfast setup 6.0000\nfast hold {fast:.4f}\n"
    work = write_run(tmp_path, slack=slack, setup_ws=5.0, hold_ws=0.02)
    assert flow_figures.main([str(work)]) == 0
    assert figure_lines(capsys)[1] == "hold_slack_ns = 0.0200"


def test_violations_add_routing_and_antenna(tmp_path, capsys):
    assert flow_figures.main([str(write_run(tmp_path, drc=3, antenna=2))]) == 0
    assert figure_lines(capsys)[2] == "violations = 5"


@pytest.mark.parametrize("change", [
    {"slack": SLACK.replace("fast hold 0.1135\n", "")},
    {"slack": SLACK.replace("fast hold 0.1135", "fast hold none")},
    {"slack": SLACK.replace("fast hold 0.1135", "fast hold 0.1135 ns")},
    {"slack": SLACK + "slow setup 3.2727\n"},
    {"slack": ""},
    {"setup_ws": 2.0},
    {"hold_ws": -0.1},
    {"drc": 2, "drc_listed": 0},
    {"drc": -1},
    {"antenna": "n/a"},
    {"netlist": NETLIST.replace("dlclkp_1", "dlclkp_4")},
    {"netlist": NETLIST.replace("clock_gate", "clkgate_1")},
    {"sdc": SDC.replace("set_timing_derate -late 1.0500\n", "")},
])
def test_garbled_or_incomplete_run_fails(tmp_path, capsys, change):
    assert flow_figures.main([str(write_run(tmp_path, **change))]) == 1
    assert figure_lines(capsys) == []


@pytest.mark.parametrize("missing", [
    "reports/sky130hd/antsw_seq/base/6_corner_slack.rpt",
    "reports/sky130hd/antsw_seq/base/5_route_drc.rpt",
    "logs/sky130hd/antsw_seq/base/5_2_route.json",
    "logs/sky130hd/antsw_seq/base/6_report.json",
    "results/sky130hd/antsw_seq/base/6_final.v",
])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = write_run(tmp_path)
    (work / missing).unlink()
    assert flow_figures.main([str(work)]) == 1
    assert figure_lines(capsys) == []


def test_truncated_metrics_fail(tmp_path, capsys):
    work = write_run(tmp_path)
    (work / "logs/sky130hd/antsw_seq/base/5_2_route.json").write_text('{"detailedroute__route')
    assert flow_figures.main([str(work)]) == 1
    assert figure_lines(capsys) == []
