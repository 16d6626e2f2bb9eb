"""Controller flow figures"""

import json
import os

import pytest

from coblin import flow

STEP = flow.STEP


def slack_report(lines):
    return "\n".join(lines) + "\n\nStartpoint: rst_n (input port clocked by clk)\n"


def lyrdb(rules):
    items = "".join(
        f"  <item>\n   <category>'{rule}'</category>\n   <cell>coblin_ctrl</cell>\n  </item>\n"
        for rule in rules)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n'
            f' </categories>\n <items>\n{items} </items>\n</report-database>\n')


def write_run(work, slack_lines, router_listed=0, router_count=0, drc=(), drc_all=(),
              setup_ws=14.1544, hold_ws=0.1014, derates=flow.DERATES):
    """A finished run's reports, logs and final SDC under `work`."""
    reports = work / "reports" / STEP
    logs = work / "logs" / STEP
    results = work / "results" / STEP
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)

    # timing
    (reports / "6_corner_slack.rpt").write_text(slack_report(slack_lines))
    (results / "6_final.sdc").write_text("create_clock -name clk -period 62.5000\n"
                                         + "\n".join(derates) + "\n")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws,
        "finish__timing__hold__ws": hold_ws,
        "finish__design__instance__count__stdcell": 426,
        "finish__design__instance__area__stdcell": 7985.17,
        "finish__design__core__area": 16106.4,
    }))

    # router and DRC
    violation = "violation type: Metal Spacing\n\tsrcs: net:VDD net:clk\n\tbbox = (1, 2) - (3, 4)\n"
    (reports / "5_route_drc.rpt").write_text(violation * router_listed)
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors__iter:0": 137,
         "detailedroute__route__drc_errors": router_count}))
    (reports / "6_drc_no_density.lyrdb").write_text(lyrdb(drc))
    (reports / "6_drc.lyrdb").write_text(lyrdb(list(drc) + list(drc_all)))


GOOD = ["setup slow 14.1544", "hold slow 0.2407", "setup fast 15.0191", "hold fast 0.1014"]


def test_corner_slack_reads_each_pair():
    slacks = flow.corner_slack(slack_report(GOOD))
    assert slacks == {("setup", "slow"): 14.1544, ("hold", "slow"): 0.2407,
                      ("setup", "fast"): 15.0191, ("hold", "fast"): 0.1014}


@pytest.mark.parametrize("lines, message", [
    (GOOD[:3], "3 lines, 4 expected"),
    (GOOD[:3] + ["", "Startpoint: rst_n"], "not the hold slack at fast"),
    (["setup slow 14.1", "hold slow 0.2", "setup typ 15.0", "hold typ 0.1"], "setup slack at fast"),
    (["setup slow 14.1", "hold slow n/a", "setup fast 15.0", "hold fast 0.1"], "no number"),
    (["setup slow 1e+30", "hold slow 0.2", "setup fast 15.0", "hold fast 0.1"], "no timed path"),
    (["setup slow nan", "hold slow 0.2", "setup fast 15.0", "hold fast 0.1"], "no timed path"),
])
def test_corner_slack_refuses_a_garbled_report(lines, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slack("\n".join(lines))


def test_empty_corner_report_fails():
    with pytest.raises(flow.FlowError, match="0 lines"):
        flow.corner_slack("")


@pytest.mark.parametrize("slow, fast, worst, corner", [
    (0.30, 0.10, 0.10, "fast"),
    (0.10, 0.30, 0.10, "slow"),
    (-0.20, 0.10, -0.20, "slow"),
    (0.10, -0.20, -0.20, "fast"),
])
def test_worst_slack_takes_the_lowest_corner(slow, fast, worst, corner):
    slacks = {("hold", "slow"): slow, ("hold", "fast"): fast,
              ("setup", "slow"): 50.0, ("setup", "fast"): 60.0}
    assert flow.worst_slack(slacks, "hold") == (worst, corner)
    assert flow.worst_slack(slacks, "setup") == (50.0, "slow")


def test_router_violations_must_match_the_count():
    text = "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Cut Spacing\n"
    assert flow.router_violations(text, 2) == 2
    assert flow.router_violations("", 0) == 0
    with pytest.raises(flow.FlowError, match="reports 0 violations but lists 2"):
        flow.router_violations(text, 0)


def test_drc_items_counts_each_rule(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(lyrdb(["M1.b", "M1.b", "V1.a"]))
    assert flow.drc_items(path) == {"M1.b": 2, "V1.a": 1}


def test_drc_items_refuses_a_broken_report(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text("<report-database>\n <categories/>\n</report-database>\n")
    with pytest.raises(flow.FlowError, match="no items section"):
        flow.drc_items(path)
    path.write_text("<report-database><items><item>")
    with pytest.raises(flow.FlowError, match="drc.lyrdb"):
        flow.drc_items(path)
    with pytest.raises(flow.FlowError, match="missing.lyrdb"):
        flow.drc_items(tmp_path / "missing.lyrdb")


def test_figures_of_a_clean_run(tmp_path):
    write_run(tmp_path, GOOD, drc_all=["M1.j/k", "AFil.g/g1"])
    values = flow.figures(str(tmp_path))
    assert values["setup_slack_ns"] == 14.1544
    assert values["hold_slack_ns"] == 0.1014
    assert values["hold_slack_slow_ns"] == 0.2407
    assert values["route_violations"] == 0
    assert values["density_violations"] == 2
    assert values["cells"] == 426
    assert values["core_area_um2"] == 16106.4


def test_route_violations_add_router_and_drc(tmp_path):
    write_run(tmp_path, GOOD, router_listed=1, router_count=1, drc=["M2.b", "V2.a"],
              drc_all=["M1.j/k"])
    values = flow.figures(str(tmp_path))
    assert values["router_violations"] == 1
    assert values["drc_violations"] == 2
    assert values["route_violations"] == 3
    assert values["density_violations"] == 1


def test_figures_fail_without_the_corner_report(tmp_path):
    write_run(tmp_path, GOOD)
    os.remove(tmp_path / "reports" / STEP / "6_corner_slack.rpt")
    with pytest.raises(flow.FlowError, match="6_corner_slack.rpt"):
        flow.figures(str(tmp_path))


def test_figures_fail_without_the_derate(tmp_path):
    write_run(tmp_path, GOOD, derates=flow.DERATES[:1])
    with pytest.raises(flow.FlowError, match="-late 1.0500"):
        flow.figures(str(tmp_path))


def test_figures_fail_when_the_flow_disagrees(tmp_path):
    write_run(tmp_path, GOOD, hold_ws=0.2407)
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.figures(str(tmp_path))


def test_figures_fail_without_a_metric(tmp_path):
    write_run(tmp_path, GOOD)
    (tmp_path / "logs" / STEP / "5_2_route.json").write_text("{}")
    with pytest.raises(flow.FlowError, match="detailedroute__route__drc_errors"):
        flow.figures(str(tmp_path))


def test_figures_fail_without_the_drc_report(tmp_path):
    write_run(tmp_path, GOOD)
    os.remove(tmp_path / "reports" / STEP / "6_drc_no_density.lyrdb")
    with pytest.raises(flow.FlowError, match="6_drc_no_density.lyrdb"):
        flow.figures(str(tmp_path))
