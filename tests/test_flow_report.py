# ---------------------------------------------------------------------------
# test_flow_report.py  slack, routing and area from the flow's reports
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from milbridge import flow_report
from milbridge.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"

FILES = {
    "flow_corner_slack.rpt": flow_report.CORNER_REPORT,
    "flow_route.json":       flow_report.ROUTE_METRICS,
    "flow_route_drc.rpt":    flow_report.ROUTE_DRC,
    "flow_final.json":       flow_report.FINAL_METRICS,
}


def flow_run(folder, replace=None):
    """Lay the case files out as an ORFS run in folder, some replaced."""
    replace = replace or {}
    for case, pattern in FILES.items():
        path = folder / pattern.format(flow_report.SUBDIR)
        path.parent.mkdir(parents=True, exist_ok=True)
        if case in replace:
            if replace[case] is not None:
                path.write_text(replace[case])
        else:
            shutil.copy(CASES / case, path)
    return folder


def case_text(name):
    return (CASES / name).read_text()


HEADER = """\
max_delay/setup group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
"""


def section(corner, delay, *slacks):
    lines = [f"corner {corner} path_delay {delay}", HEADER.rstrip("\n")]
    for index, slack in enumerate(slacks):
        lines.append(f"_1{index}_/D (sg13g2_dfrbpq_1)    1.0000    0.5000 "
                     f"{slack:.4f} ({'MET' if slack >= 0 else 'VIOLATED'})")
    return "\n".join(lines) + "\n\n"


# ---------------------------------------------------------------- known answers

def test_case_run_figures(tmp_path):
    values = dict(flow_report.figures(flow_run(tmp_path)))
    assert values == {
        "setup_slack_ns": 30516.3184,
        "hold_slack_ns": 0.1244,
        "setup_slack_fast_ns": 30517.0723,
        "hold_slack_slow_ns": 0.2978,
        "route_violations": 0,
        "die_area_um2": 8255.52,
        "core_area_um2": 3048.19,
        "cell_area_um2": 264.902,
        "cell_count": 18,
        "fill_count": 211,
    }


@pytest.mark.parametrize("slacks", [(0.25, 0.12), (0.12, 0.25)])
def test_worst_endpoint_in_either_order(slacks):
    worst = flow_report.corner_slacks(section("fast", "min", *slacks))
    assert worst == {("fast", "min"): 0.12}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_each_figure_keeps_its_corner(tmp_path, order):
    sections = {
        "slow": section("slow", "max", 20.0) + section("slow", "min", 0.4),
        "fast": section("fast", "max", 25.0) + section("fast", "min", 0.1),
    }
    text = sections[order[0]] + sections[order[1]]
    values = dict(flow_report.figures(
        flow_run(tmp_path, {"flow_corner_slack.rpt": text})))
    assert values["setup_slack_ns"] == 20.0
    assert values["hold_slack_ns"] == 0.1
    assert values["setup_slack_fast_ns"] == 25.0
    assert values["hold_slack_slow_ns"] == 0.4


def test_negative_slack_keeps_its_sign():
    worst = flow_report.corner_slacks(section("fast", "min", 0.05, -0.0321))
    assert worst[("fast", "min")] == -0.0321


def test_route_violations_counted(tmp_path):
    route = json.loads(case_text("flow_route.json"))
    route["detailedroute__route__drc_errors"] = 2
    run = flow_run(tmp_path, {"flow_route.json": json.dumps(route),
                              "flow_route_drc.rpt": case_text("flow_route_drc_two.rpt")})
    assert dict(flow_report.figures(run))["route_violations"] == 2


def test_command_line(tmp_path, capsys):
    assert flow_report.main([str(flow_run(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "setup_slack_ns = 30516.3184"
    assert lines[1] == "hold_slack_ns = 0.1244"
    assert "route_violations = 0" in lines
    assert "cell_count = 18" in lines


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("case", sorted(FILES))
def test_missing_report(tmp_path, case, capsys):
    run = flow_run(tmp_path, {case: None})
    with pytest.raises(FlowReportError, match="cannot read"):
        flow_report.figures(run)
    assert flow_report.main([str(run)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_run_folder(tmp_path):
    assert flow_report.main([str(tmp_path / "none")]) == 1


@pytest.mark.parametrize("text, message", [
    (case_text("flow_corner_slack.rpt").replace("(MET)", "(met)", 1), "not understood"),
    (case_text("flow_corner_slack.rpt").replace("30516.3184", "30516,3184"), "not understood"),
    ("ready (output)  1.0000  0.5000  0.5000 (MET)\n", "before any corner"),
    (case_text("flow_corner_slack.rpt").replace("corner fast path_delay min", "corner slow path_delay min"),
     "given twice"),
    (case_text("flow_corner_slack.rpt").replace("corner fast path_delay min", "corner typ path_delay min"),
     "no min section for corner fast"),
    (section("slow", "max", 1.0) + "corner fast path_delay min\nNo paths found.\n",
     "no timed endpoint at corner fast"),
    ("", "no max section for corner slow"),
])
def test_garbled_corner_report(tmp_path, text, message):
    with pytest.raises(FlowReportError, match=message):
        flow_report.figures(flow_run(tmp_path, {"flow_corner_slack.rpt": text}))


@pytest.mark.parametrize("case, text, message", [
    ("flow_route.json", "{\"detailedroute__route__drc_errors\": ", "not JSON"),
    ("flow_route.json", "[0]", "no metrics table"),
    ("flow_route.json", "{}", "drc_errors is missing"),
    ("flow_route.json", "{\"detailedroute__route__drc_errors\": \"0\"}", "not a number"),
    ("flow_route_drc.rpt", case_text("flow_route_drc_two.rpt"), "counts 0 violations"),
    ("flow_final.json", case_text("flow_final.json").replace("die__area", "die_area"),
     "die__area is missing"),
    ("flow_final.json", case_text("flow_final.json").replace("stdcell\": 18", "stdcell\": null"),
     "not a number"),
])
def test_garbled_metrics(tmp_path, case, text, message):
    with pytest.raises(FlowReportError, match=message):
        flow_report.figures(flow_run(tmp_path, {case: text}))
