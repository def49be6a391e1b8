"""Figures of the controller's flow from reports with known counts and slacks."""

from pathlib import Path

import pytest

from divrise import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def figures(route=None, drc=None, final=None, final_drc=None):
    return flow.figures(
        case("flow_route.log") if route is None else route,
        case("flow_drc.rpt") if drc is None else drc,
        case("flow_final.log") if final is None else final,
        case("flow_final_drc.rpt") if final_drc is None else final_drc,
    )


def test_known_report():
    result = figures()
    assert result["setup_slow_ns"] == pytest.approx(1.3663)
    assert result["hold_slow_ns"] == pytest.approx(0.5222)
    assert result["setup_fast_ns"] == pytest.approx(2.9906)
    assert result["hold_fast_ns"] == pytest.approx(0.1228)
    assert result["slack_ns"] == pytest.approx(0.1228)
    assert result["drc_count"] == 2
    assert result["final_drc_count"] == 0
    assert result["antenna_count"] == 1
    assert result["violations"] == 3
    assert result["cells"] == 250


def test_final_drc_counts_each_violation():
    result = figures(final_drc=case("flow_drc.rpt") * 2)
    assert result["final_drc_count"] == 4
    assert result["violations"] == 7


def test_worst_slack_either_corner():
    slow_worse = case("flow_final.log").replace("0.5222   slack (MET)", "-0.3000   slack (VIOLATED)")
    assert figures(final=slow_worse)["slack_ns"] == pytest.approx(-0.3)
    fast_worse = case("flow_final.log").replace("2.9906   slack (MET)", "-0.2000   slack (VIOLATED)")
    assert figures(final=fast_worse)["slack_ns"] == pytest.approx(-0.2)


def test_worst_path_either_order():
    first = "  -0.5000   slack (VIOLATED)\n   0.4000   slack (MET)\n"
    second = "   0.4000   slack (MET)\n  -0.5000   slack (VIOLATED)\n"
    assert flow.worst_slack(first, "setup") == pytest.approx(-0.5)
    assert flow.worst_slack(second, "setup") == pytest.approx(-0.5)


@pytest.mark.parametrize("line", ["  -0.5222   slack (MET)", "   0.5222   slack (VIOLATED)"])
def test_swapped_sign_fails(line):
    with pytest.raises(flow.ReportError, match="marked"):
        figures(final=case("flow_final.log").replace("             0.5222   slack (MET)", line))


def test_no_path_fails():
    text = case("flow_final.log")
    start, end = text.index("== hold fast"), text.index("== antenna")
    with pytest.raises(flow.ReportError, match="no path"):
        figures(final=text[:start] + "== hold fast\nNo paths found.\n" + text[end:])


def test_garbled_slack_fails():
    with pytest.raises(flow.ReportError, match="slack"):
        figures(final=case("flow_final.log").replace("0.1228   slack (MET)", "0.12#8   slack (MET)"))


def test_final_log_cut_short_fails():
    text = case("flow_final.log")
    with pytest.raises(flow.ReportError, match="'end'"):
        figures(final=text[: text.index("== end")])
    with pytest.raises(flow.ReportError, match="antenna"):
        figures(final=text[: text.index("== antenna")])


def test_missing_antenna_count_fails():
    text = case("flow_final.log").replace("[INFO ANT-0002] Found 1 net violations.\n", "")
    with pytest.raises(flow.ReportError, match="antenna"):
        figures(final=text)


def test_garbled_drc_report_fails():
    garbled = case("flow_drc.rpt").replace("bbox = (78.4300", "bbox = (78.43O0")
    with pytest.raises(flow.ReportError, match="line 6"):
        figures(drc=garbled)
    with pytest.raises(flow.ReportError, match="ends inside"):
        figures(drc=case("flow_drc.rpt") + "violation type: Short\n")


def test_drc_report_against_router_log_fails():
    with pytest.raises(flow.ReportError, match="log says 2"):
        figures(drc="")


def test_router_log_without_count_fails():
    with pytest.raises(flow.ReportError, match="no violation count"):
        figures(route="[INFO DRT-0198] Complete detail routing.\n")
    cut = case("flow_route.log").split("[INFO DRT-0198]")[0]
    with pytest.raises(flow.ReportError, match="before the detailed router completes"):
        figures(route=cut)


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="no such file"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_command_prints_figures(capsys):
    code = flow.main(["--route-log", str(CASES / "flow_route.log"), "--drc", str(CASES / "flow_drc.rpt"),
                      "--final", str(CASES / "flow_final.log"), "--final-drc", str(CASES / "flow_final_drc.rpt")])
    printed = capsys.readouterr().out
    assert code == 0
    assert "violations = 3\n" in printed
    assert "slack_ns = 0.1228\n" in printed


def test_command_fails_on_missing_report(tmp_path, capsys):
    code = flow.main(["--route-log", str(CASES / "flow_route.log"), "--drc", str(tmp_path / "none.rpt"),
                      "--final", str(CASES / "flow_final.log"), "--final-drc", str(CASES / "flow_final_drc.rpt")])
    assert code == 1
    assert "violations" not in capsys.readouterr().out
