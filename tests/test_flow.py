import pathlib
import re

import pytest

from damtap import flow
from damtap.flow import FlowError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = (CASES / "corners.rpt").read_text()
FINISH = (CASES / "finish.rpt").read_text()
ROUTE = (CASES / "route.log").read_text()
SDC = (CASES / "final.sdc").read_text()


def run_folder(tmp_path, corners=CORNERS, finish=FINISH, route=ROUTE, drc="", sdc=SDC, leave_out=()):
    """An ORFS work folder holding the case files under the names that the flow gives them."""
    folders = flow.run_folders(tmp_path)
    files = {
        folders["reports"] / "6_corners.rpt": corners,
        folders["reports"] / "6_finish.rpt": finish,
        folders["reports"] / "5_route_drc.rpt": drc,
        folders["logs"] / "5_2_route.log": route,
        folders["results"] / "6_final.sdc": sdc,
    }
    for path, text in files.items():
        if path.name in leave_out:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def swap_paths(text, heading):
    """The corners report with the two paths of one section in the other order."""
    start = text.index(f"== {heading}\n") + len(f"== {heading}\n")
    end = text.find("\n== ", start)
    end = len(text) if end < 0 else end + 1
    body = text[start:end]
    parts = re.split(r"(?m)^(?=Startpoint:)", body)
    assert len(parts) == 3 and parts[0] == ""
    return text[:start] + parts[2].rstrip("\n") + "\n\n\n" + parts[1].rstrip("\n") + "\n\n" + text[end:]


# known answers

def test_figures_of_the_case_run(tmp_path):
    figures = flow.figures(run_folder(tmp_path))
    assert figures["router_violations"] == 0
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.0326328, abs=1e-7)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0627673, abs=1e-7)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.0193101, abs=1e-7)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0260153, abs=1e-7)
    assert figures["refresh_delay_slow_ps"] == pytest.approx(275.9086, abs=1e-4)


def test_derate_per_kind_takes_the_smallest():
    sdc = "\n".join([
        "set_timing_derate -early -cell_delay 0.95",
        "set_timing_derate -late -cell_delay 1.05",
        "set_timing_derate -early -net_delay 0.97",
        "set_timing_derate -late -net_delay 1.04",
    ])
    assert flow.derate_pct(sdc) == pytest.approx(3.0, abs=1e-9)


def test_router_takes_the_last_iteration():
    assert flow.router_violations(ROUTE, "") == 0
    assert flow.router_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 4.\n", "violations listed") == 4


# worst picked whatever the order

@pytest.mark.parametrize("heading, check, corner, slack", [
    ("worst paths max corner slow", "setup", "slow", -1032.6328),
    ("worst paths min corner fast", "hold", "fast", 26.0153),
])
def test_worst_path_in_either_order(heading, check, corner, slack):
    swapped = swap_paths(CORNERS, heading)
    assert swapped != CORNERS
    assert flow.corner_slacks(CORNERS)[(check, corner)] == pytest.approx(slack, abs=1e-4)
    assert flow.corner_slacks(swapped)[(check, corner)] == pytest.approx(slack, abs=1e-4)


def test_latest_refresh_output_in_either_order():
    up = CORNERS.index("== path to refresh_up corner slow")
    down = CORNERS.index("== path to refresh_dn corner slow")
    swapped = CORNERS[:up] + CORNERS[down:] + CORNERS[up:down]
    assert flow.refresh_delay_ps(CORNERS) == pytest.approx(275.9086, abs=1e-4)
    assert flow.refresh_delay_ps(swapped) == pytest.approx(275.9086, abs=1e-4)


# missing or garbled reports

@pytest.mark.parametrize("name", ["6_corners.rpt", "6_finish.rpt", "5_route_drc.rpt", "5_2_route.log", "6_final.sdc"])
def test_missing_report_raises(tmp_path, name):
    with pytest.raises(FlowError, match="left no"):
        flow.figures(run_folder(tmp_path, leave_out=(name,)))


def test_missing_section_raises():
    text = CORNERS.replace("== worst paths min corner fast", "== worst paths min corner typical")
    with pytest.raises(FlowError, match="no section"):
        flow.corner_slacks(text)


def test_garbled_slack_raises():
    text = CORNERS.replace("19.3101   slack (MET)", "19.3101   slack MET")
    with pytest.raises(FlowError, match="garbled slack"):
        flow.corner_slacks(text)


def test_swapped_sign_raises():
    text = CORNERS.replace("19.3101   slack (MET)", "-19.3101   slack (MET)")
    with pytest.raises(FlowError, match="marked MET"):
        flow.corner_slacks(text)


def test_report_in_ns_raises():
    text = CORNERS.replace("2000.0000 2000.0000   clock clk_logic (rise edge)", "   2.0000    2.0000   clock clk_logic (rise edge)")
    with pytest.raises(FlowError, match="captures at 2.0"):
        flow.corner_slacks(text)


def test_path_timed_at_another_corner_raises():
    text = CORNERS.replace("Corner: fast", "Corner: slow")
    with pytest.raises(FlowError, match="not fast"):
        flow.corner_slacks(text)


def test_path_without_slack_raises():
    cut = CORNERS.replace("            19.3101   slack (MET)\n", "")
    with pytest.raises(FlowError, match="no slack line"):
        flow.corner_slacks(cut)


def test_disagreement_with_the_final_report_raises(tmp_path):
    finish = FINISH.replace("worst slack max -1032.63", "worst slack max -516.32")
    with pytest.raises(FlowError, match="differs from the final report"):
        flow.figures(run_folder(tmp_path, finish=finish))


def test_router_log_without_count_raises():
    with pytest.raises(FlowError, match="no violation count"):
        flow.router_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_garbled_router_count_raises():
    with pytest.raises(FlowError, match="garbled violation count"):
        flow.router_violations("[INFO DRT-0199]   Number of violations = none.\n", "")


def test_router_report_against_log_raises():
    with pytest.raises(FlowError, match="not empty"):
        flow.router_violations(ROUTE, "violation type: Short\n")


def test_derate_missing_for_nets_raises():
    sdc = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    with pytest.raises(FlowError, match="net_delay"):
        flow.derate_pct(sdc)


def test_garbled_derate_raises():
    with pytest.raises(FlowError, match="garbled derate"):
        flow.derate_pct("set_timing_derate -early five\nset_timing_derate -late 1.05\n")
