"""Tests of the OpenROAD flow's figures"""

import itertools
from pathlib import Path

import pytest

from measure import flow_figures
from measure.flow_figures import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROUTE_LOG = CASES / "5_2_route.log"
CORNER_REPORT = CASES / "6_corner_checks.rpt"
POSITIONS = [(corner, check) for check in ("setup", "hold") for corner in ("slow", "fast")]
RULE = "=" * 74


def slack_report(slacks, reverse=False):
    """A corner report with one group a section, sections in the given order."""
    keys = list(slacks)[::-1] if reverse else list(slacks)
    parts = []
    for corner, check in keys:
        parts += ["", RULE, f"slack {corner} {check}", "-" * 74,
                  "Group                                    Slack", "-" * 46,
                  f"clk                                  {slacks[(corner, check)]:9.4f}", ""]
    return "\n".join(parts)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_reports():
    print("flow figures: the typed-in reports give their known figures")
    rows = dict(flow_figures.figures(ROUTE_LOG, CORNER_REPORT))
    assert rows["route_violations"] == 3
    assert rows["slack_ns"] == pytest.approx(0.1128, abs=1e-6)
    assert rows["derate_pct"] == pytest.approx(5.0, abs=0.01)


def test_known_corner_slacks():
    print("flow figures: each corner and check keeps its worst group")
    slacks = flow_figures.corner_slacks(CORNER_REPORT.read_text())
    assert slacks == {("slow", "setup"): 9.7655, ("slow", "hold"): 0.5969,
                      ("fast", "setup"): 9.9855, ("fast", "hold"): 0.1128}


def test_route_takes_last_pass():
    print("flow figures: the router's last pass counts, not its first")
    text = ROUTE_LOG.read_text()
    assert flow_figures.route_violations(text) == 3
    assert flow_figures.route_violations(text.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("reverse", [False, True])
def test_negative_slack_in_each_position(position, reverse):
    print(f"flow figures: negative slack at {position}, sections reversed {reverse}")
    slacks = {key: 1.5 + index for index, key in enumerate(POSITIONS)}
    slacks[position] = -0.25
    found = flow_figures.corner_slacks(slack_report(slacks, reverse))
    assert flow_figures.worst_slack(found) == pytest.approx(-0.25)


@pytest.mark.parametrize("worse, milder", list(itertools.permutations(POSITIONS, 2)))
def test_worst_of_two_negative_slacks(worse, milder):
    print(f"flow figures: -0.3 ns at {worse} beats -0.1 ns at {milder}")
    slacks = {key: 2.0 for key in POSITIONS}
    slacks[worse] = -0.3
    slacks[milder] = -0.1
    for reverse in (False, True):
        found = flow_figures.corner_slacks(slack_report(slacks, reverse))
        assert flow_figures.worst_slack(found) == pytest.approx(-0.3)


def test_worst_group_in_either_order():
    print("flow figures: the worse group is kept whichever is listed first")
    text = CORNER_REPORT.read_text()
    for first, second in ((-0.2, 0.4), (0.4, -0.2)):
        changed = text.replace("asynchronous                            0.3901",
                               f"asynchronous                         {first:9.4f}")
        changed = changed.replace("clk                                     0.1128",
                                  f"clk                                  {second:9.4f}")
        assert flow_figures.corner_slacks(changed)[("fast", "hold")] == pytest.approx(-0.2)


def test_derate_follows_the_delays():
    print("flow figures: a 10% late derate reads 10, a derate the wrong way reads negative")
    text = CORNER_REPORT.read_text()
    assert flow_figures.derate_pct(text) == pytest.approx(5.0, abs=0.01)
    ten_late = text.replace("   0.687733    0.687786 ^ input4/X", "   0.720482    0.720536 ^ input4/X")
    early = 1 - 0.193214 / 0.203383
    assert flow_figures.derate_pct(ten_late) == pytest.approx(early * 100, abs=0.01)
    wrong_way = text.replace("   0.687733    0.687786 ^ input4/X", "   0.622235    0.622289 ^ input4/X")
    assert flow_figures.derate_pct(wrong_way) == pytest.approx(-5.0, abs=0.01)


def test_derate_reads_the_path_edge():
    print("flow figures: the arc's edge in the path picks its delay calculation")
    text = CORNER_REPORT.read_text()
    rising = text.replace("0.412101 v sync[0]$_DFF_PN0_/Q", "0.412101 ^ sync[0]$_DFF_PN0_/Q")
    assert flow_figures.derate_pct(rising) < -90


def test_missing_report_fails(tmp_path, capsys):
    print("flow figures: a missing report fails and names the file")
    missing = tmp_path / "6_corner_checks.rpt"
    with pytest.raises(FlowReportError, match="6_corner_checks.rpt"):
        flow_figures.figures(ROUTE_LOG, missing)
    assert flow_figures.main([str(ROUTE_LOG), str(missing)]) == 1
    assert "6_corner_checks.rpt" in capsys.readouterr().err


def test_route_log_without_count_fails(tmp_path):
    print("flow figures: a route log with no violation count fails")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.read_text().replace("Number of violations", "Number of vias"))
    with pytest.raises(FlowReportError, match="5_2_route.log"):
        flow_figures.figures(log, CORNER_REPORT)


def test_garbled_slack_fails():
    print("flow figures: a garbled slack fails")
    text = CORNER_REPORT.read_text().replace("0.1128", "0.11x8")
    with pytest.raises(FlowReportError, match="unreadable"):
        flow_figures.corner_slacks(text)


def test_missing_corner_fails():
    print("flow figures: a report without the fast hold section fails")
    text = CORNER_REPORT.read_text().replace("slack fast hold", "slack fast other")
    with pytest.raises(FlowReportError, match="hold"):
        flow_figures.corner_slacks(text)


def test_empty_section_fails():
    print("flow figures: a slack section with no groups, or with no paths, fails")
    three = slack_report({key: 1.0 for key in POSITIONS[:3]})
    heading = f"\n{RULE}\nslack fast hold\n{'-' * 74}\n"
    with pytest.raises(FlowReportError, match="no slack"):
        flow_figures.corner_slacks(three + heading + "Group                                    Slack\n" + "-" * 46 + "\n")
    with pytest.raises(FlowReportError, match="unreadable"):
        flow_figures.corner_slacks(three + heading + "No paths found.\n")


def test_derate_without_delay_calculation_fails():
    print("flow figures: a derate section without report_dcalc's delay fails")
    text = CORNER_REPORT.read_text().replace("Delay = 0.203383", "")
    with pytest.raises(FlowReportError, match="delay calculation"):
        flow_figures.derate_pct(text)


def test_missing_derate_section_fails():
    print("flow figures: a report without the early derate section fails")
    text = CORNER_REPORT.read_text().replace("derate fast min", "derating fast min")
    with pytest.raises(FlowReportError, match="min"):
        flow_figures.derate_pct(text)


def test_cut_heading_fails():
    print("flow figures: a report cut off inside a heading fails")
    text = CORNER_REPORT.read_text() + f"\n{RULE}\nslack slow setup\n"
    with pytest.raises(FlowReportError, match="cut off"):
        flow_figures.corner_slacks(text)
