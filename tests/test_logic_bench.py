"""The logic bench's readers (benches/logic.py): the C++ bench's case lines and totals, and the
Icarus reset test's figures. Garbled, missing or inconsistent output must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import logic  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

GOOD = """case fit_tt: pass (code 41, best error 1 of P 1024, 7 search windows)
case above_bank: pass (code 0, best error 30 of P 1024, 14 search windows, restarted)
case tie: FAIL ended on code 41, expected 40 (code 41, best error 2 of P 1024)
cases = 3
failures = 1
unreachable_flagged = 1
"""


def test_good_output():
    assert logic.parse_bench(GOOD, 1) == {"cases": 3, "failures": 1, "unreachable_flagged": 1}
    clean = GOOD.replace("case tie: FAIL ended on code 41, expected 40", "case tie: pass").replace(
        "failures = 1", "failures = 0")
    assert logic.parse_bench(clean, 0)["failures"] == 0


@pytest.mark.parametrize("text, rc, word", [
    (GOOD.replace("failures = 1", "failures = one"), 1, "garbled"),
    (GOOD.replace("failures = 1\n", ""), 1, "no failures"),
    (GOOD.replace("unreachable_flagged = 1\n", ""), 1, "no unreachable_flagged"),
    (GOOD.replace("cases = 3", "cases = 4"), 1, "counted 4 cases"),
    (GOOD.replace("failures = 1", "failures = 0"), 0, "FAIL lines"),
    (GOOD, 0, "exited 0"),
    (GOOD, 3, "exited 3"),
    (GOOD.replace("case tie:", "case fit_tt:"), 1, "twice"),
    (GOOD.replace("cases = 3\n", "cases = 3\ncases = 3\n"), 1, "twice"),
    (GOOD.replace("(code 41, best error 1", "(code 41, best = 1"), 1, "garbled"),
    (GOOD + "Segmentation fault\n", 1, "garbled"),
    (GOOD.replace("unreachable_flagged = 1", "unreachable_flagged = 9"), 1, "more cases"),
    ("", 0, "no cases"),
    ("cases = 0\nfailures = 0\nunreachable_flagged = 0\n", 0, "counted 0 cases"),
])
def test_bad_output_fails(text, rc, word):
    with pytest.raises(MeasureError, match=word):
        logic.parse_bench(text, rc)


def test_reset_output():
    text = "VCD info: nothing\nreset_cal_done = 2\nreset_unknowns = 0\n"
    assert logic.parse_reset(text) == (0, 2)
    assert logic.parse_reset(text.replace("reset_unknowns = 0", "reset_unknowns = 5")) == (5, 2)


@pytest.mark.parametrize("text, word", [
    ("reset_cal_done = 2\n", "no reset_unknowns"),
    ("reset_unknowns = 0\n", "no reset_cal_done"),
    ("reset_cal_done = 2\nreset_unknowns = x\n", "garbled"),
    ("reset_cal_done = 2\nreset_unknowns = -1\n", "garbled"),
    ("reset_cal_done = 2\nreset_unknowns = 0\nreset_unknowns = 0\n", "twice"),
    ("", "no reset_unknowns"),
])
def test_bad_reset_output_fails(text, word):
    with pytest.raises(MeasureError, match=word):
        logic.parse_reset(text)
