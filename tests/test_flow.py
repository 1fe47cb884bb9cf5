"""The flow bench's report readers (benches/flow.py) on hand-written excerpts of the ORFS
reports in tests/cases/. A missing or garbled report must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import flow  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name: str) -> str:
    return (CASES / name).read_text()


def reversed_paths(report: str) -> str:
    blocks = ["Startpoint:" + b for b in report.split("Startpoint:")[1:]]
    return "".join(reversed(blocks))


# ---- ROUTING

def test_route_violations_last_count():
    assert flow.route_violations(case("flow_route.log")) == 3


@pytest.mark.parametrize("edit, word", [
    (lambda t: t.replace("Complete detail routing", "Start detail routing again"), "end of detailed"),
    (lambda t: "\n".join(l for l in t.splitlines() if "Number of violations" not in l), "no violation count"),
    (lambda t: t.replace("violations = 3.", "violations = three."), "not a number"),
])
def test_route_violations_broken(edit, word):
    with pytest.raises(MeasureError, match=word):
        flow.route_violations(edit(case("flow_route.log")))


# ---- SLACK

def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(case("flow_corners.rpt"))
    assert slacks == {("slow", "max"): 1.1385, ("slow", "min"): 0.2362,
                      ("fast", "max"): 3.5323, ("fast", "min"): 0.0564}


def test_worst_over_corners_in_both_orders():
    # setup is worst at slow, hold at fast; the answer must not follow the report's order
    text = case("flow_corners.rpt")
    assert flow.worst_slacks(text) == (1.1385, 0.0564)
    assert flow.worst_slacks(reversed_paths(text)) == (1.1385, 0.0564)

    # the corners' names swapped: setup now worst at fast, hold at slow
    swapped = text.replace("Corner: slow", "Corner: X").replace("Corner: fast", "Corner: slow")
    swapped = swapped.replace("Corner: X", "Corner: fast")
    assert flow.corner_slacks(swapped)[("fast", "max")] == 1.1385
    assert flow.worst_slacks(swapped) == (1.1385, 0.0564)
    assert flow.worst_slacks(reversed_paths(swapped)) == (1.1385, 0.0564)


def test_negative_slack_is_kept():
    text = case("flow_corners.rpt").replace("3.5323   slack (MET)", "-0.4100   slack (VIOLATED)")
    assert flow.worst_slacks(text) == (-0.41, 0.0564)


@pytest.mark.parametrize("edit, word", [
    (lambda t: t.replace("0.0712   slack (MET)", "-0.0712   slack (MET)"), "marked MET"),
    (lambda t: t.replace("Path Type: max\nCorner: fast", "Path Type: max"), "garbled"),
    (lambda t: reversed_paths(t).split("Startpoint:", 3)[-1], "no path for"),
    (lambda t: "No paths found.\n", "no path for"),
])
def test_corner_slacks_broken(edit, word):
    with pytest.raises(MeasureError, match=word):
        flow.corner_slacks(edit(case("flow_corners.rpt")))


def test_garbled_corner_report_fails():
    with pytest.raises(MeasureError, match="garbled"):
        flow.worst_slacks(case("flow_corners_garbled.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no 6_corners.rpt"):
        flow.read(tmp_path / "6_corners.rpt")


# ---- DERATE

def test_derate_least_of_early_and_late():
    # early 5 % on cells and nets, late 5 % on cells and 7 % on nets
    assert flow.derate_pct(case("flow_final.sdc")) == pytest.approx(5.0)
    tighter = case("flow_final.sdc").replace("-early 0.9500", "-early 0.9800")
    assert flow.derate_pct(tighter) == pytest.approx(2.0)


@pytest.mark.parametrize("edit, word", [
    (lambda t: t.replace("set_timing_derate -late -net_delay 1.0700\n", ""), "late net_delay"),
    (lambda t: t.replace("set_timing_derate -early 0.9500\n", ""), "early cell_delay"),
    (lambda t: t.replace("-early 0.9500", "-early 0,95"), "not a number"),
    (lambda t: t.replace("-early 0.9500", "-early 0.95 [get_cells u_count*]"), "garbled"),
    (lambda t: t.replace("-early 0.9500", "-early -data 0.95"), "does not read"),
])
def test_derate_broken(edit, word):
    with pytest.raises(MeasureError, match=word):
        flow.derate_pct(edit(case("flow_final.sdc")))


# ---- AREA, CELLS, POWER

def test_area_and_cells():
    text = case("flow_report.log")
    assert flow.design_area(text) == 38950
    assert flow.cell_count(text) == 2547      # fill cells left out


@pytest.mark.parametrize("reader, edit, word", [
    (flow.design_area, lambda t: t.replace("38950 um^2", "38950 um2"), "garbled"),
    (flow.design_area, lambda t: t.replace("Design area", "Core area"), "no design area"),
    (flow.cell_count, lambda t: t.replace("Cell type report:", "Cells:"), "no cell usage"),
    (flow.cell_count, lambda t: t.replace("20777  103638.53", "20777"), "garbled"),
])
def test_area_and_cells_broken(reader, edit, word):
    with pytest.raises(MeasureError, match=word):
        reader(edit(case("flow_report.log")))


def test_power_each_corner():
    assert flow.corner_power_w(case("flow_finish.rpt")) == {"slow": 4.96e-3, "fast": 7.63e-3}


@pytest.mark.parametrize("edit, word", [
    (lambda t: t.replace("Corner: fast", "Corner: typ"), "no power at fast"),
    (lambda t: t.replace("4.96e-03 100.0%", "4.96e-03"), "garbled"),
    (lambda t: t.replace("finish report_power", "finish report_area"), "no power section"),
])
def test_power_broken(edit, word):
    with pytest.raises(MeasureError, match=word):
        flow.corner_power_w(edit(case("flow_finish.rpt")))
