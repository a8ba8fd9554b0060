import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flowreport  # noqa: E402

MET = CASES / "flow_sta_met.log"
VIOLATED = CASES / "flow_sta_violated.log"


def variant(tmp_path, source, old, new, name="variant.log"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def run(reports, route_log=CASES / "flow_route_clean.log", drc=CASES / "flow_drc_clean.rpt"):
    return flowreport.figures(route_log, drc, reports)


# known slacks, worst of two paths in either order
def test_met_corner():
    setup, hold, antenna = flowreport.timing(MET)
    assert setup == pytest.approx(13731.0635)
    assert hold == pytest.approx(0.2468)
    assert antenna == 0


def test_violated_corner_keeps_sign():
    setup, hold, antenna = flowreport.timing(VIOLATED)
    assert setup == pytest.approx(-1.375)
    assert hold == pytest.approx(-0.425)
    assert antenna == 2


def test_figures_in_order_and_by_corner():
    result = run({"slow": MET, "fast": VIOLATED})
    assert list(result) == ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                            "hold_slack_fast_ns", "route_violations", "antenna_violations"]
    assert result["setup_slack_slow_ns"] == "13731.0635"
    assert result["hold_slack_fast_ns"] == "-0.4250"
    assert result["route_violations"] == "0"


def test_antenna_worst_corner_either_order():
    assert run({"slow": MET, "fast": VIOLATED})["antenna_violations"] == "2"
    assert run({"slow": VIOLATED, "fast": MET})["antenna_violations"] == "2"


def test_main_prints_figures(capsys):
    code = flowreport.main(["--route-log", str(CASES / "flow_route.log"),
                            "--drc", str(CASES / "flow_drc.rpt"),
                            "--sta", f"slow={MET}", "--sta", f"fast={VIOLATED}"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[1] == "hold_slack_slow_ns = 0.2468"
    assert lines[3] == "hold_slack_fast_ns = -0.4250"
    assert lines[4] == "route_violations = 3"


# route count: last iteration, matched by the report
def test_route_last_count():
    assert flowreport.route_violations(CASES / "flow_route.log", CASES / "flow_drc.rpt") == 3


def test_route_count_against_report():
    with pytest.raises(flowreport.ReportError, match="against"):
        flowreport.route_violations(CASES / "flow_route_clean.log", CASES / "flow_drc.rpt")
    with pytest.raises(flowreport.ReportError, match="against"):
        flowreport.route_violations(CASES / "flow_route.log", CASES / "flow_drc_clean.rpt")


def test_route_unfinished(tmp_path):
    log = variant(tmp_path, CASES / "flow_route_clean.log",
                  "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flowreport.ReportError, match="did not complete"):
        flowreport.route_violations(log, CASES / "flow_drc_clean.rpt")


def test_route_garbled_report(tmp_path):
    drc = variant(tmp_path, CASES / "flow_drc.rpt", "violation type: Metal Spacing",
                  "violaton type: Metal Spacing", "drc.rpt")
    with pytest.raises(flowreport.ReportError, match="unparsed"):
        flowreport.route_violations(CASES / "flow_route.log", drc)


# missing or garbled input fails
def test_missing_section():
    with pytest.raises(flowreport.ReportError, match="no section hold"):
        flowreport.timing(CASES / "flow_sta_no_hold.log")


def test_garbled_slack():
    with pytest.raises(flowreport.ReportError, match="unparsed slack"):
        flowreport.timing(CASES / "flow_sta_garbled.log")


def test_missing_files(tmp_path):
    with pytest.raises(flowreport.ReportError, match="missing"):
        flowreport.timing(tmp_path / "absent.log")
    with pytest.raises(flowreport.ReportError, match="missing"):
        flowreport.route_violations(tmp_path / "absent.log", CASES / "flow_drc.rpt")
    with pytest.raises(flowreport.ReportError, match="missing"):
        flowreport.route_violations(CASES / "flow_route.log", tmp_path / "absent.rpt")


def test_no_route_count(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(flowreport.ReportError, match="no violation count"):
        flowreport.route_violations(empty, CASES / "flow_drc_clean.rpt")


def test_sign_against_verdict(tmp_path):
    path = variant(tmp_path, MET, "0.2468   slack (MET)", "-0.2468   slack (MET)")
    with pytest.raises(flowreport.ReportError, match="marked MET"):
        flowreport.timing(path)


def test_swapped_sections(tmp_path):
    path = variant(tmp_path, MET, "Path Type: min", "Path Type: max")
    with pytest.raises(flowreport.ReportError, match="max path in the min"):
        flowreport.timing(path)


def test_no_timed_path(tmp_path):
    text = MET.read_text()
    hold = text.index("== hold ==")
    antennas = text.index("== antennas ==")
    path = tmp_path / "nopath.log"
    path.write_text(text[:hold] + "== hold ==\nNo paths found.\n\n" + text[antennas:])
    with pytest.raises(flowreport.ReportError, match="no timed path"):
        flowreport.timing(path)


def test_unconstrained_endpoint(tmp_path):
    path = variant(tmp_path, MET, "== checks ==\n",
                   "== checks ==\nWarning: There are 1 unconstrained endpoints.\n  clear\n")
    with pytest.raises(flowreport.ReportError, match="check_setup"):
        flowreport.timing(path)


def test_antenna_count_missing(tmp_path):
    path = variant(tmp_path, MET, "[INFO ANT-0001] Found 0 pin violations.\n", "")
    with pytest.raises(flowreport.ReportError, match="antenna"):
        flowreport.timing(path)


def test_corner_missing():
    with pytest.raises(flowreport.ReportError, match="slow and fast"):
        run({"slow": MET})


def test_main_fails_on_garbled(capsys):
    code = flowreport.main(["--route-log", str(CASES / "flow_route_clean.log"),
                            "--drc", str(CASES / "flow_drc_clean.rpt"),
                            "--sta", f"slow={MET}", "--sta", f"fast={CASES / 'flow_sta_garbled.log'}"])
    assert code == 1
    assert capsys.readouterr().out == ""
