import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.merge_parallel import NetlistError, merge  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def multiplier(words):
    return int(next(w for w in words if w.startswith("m="))[2:])


# ---- KNOWN ANSWERS

def test_case_file_merges_to_its_bits():
    merged = merge((CASES / "extracted_two_bits.spice").read_text())
    counts = {" ".join(w[1:3]): multiplier(w) for w in devices(merged)}
    assert counts == {"tp xb1_a": 3, "tn xb1_b": 3, "xb1_a xb1_g": 2, "tp xb0_a": 1,
                      "tn xb0_b": 1, "xb1_g b1": 1}
    assert sum(1 for line in merged.splitlines() if line.startswith("C")) == 3


def test_swapped_drain_and_source_are_one_device():
    text = """.subckt t a b g vss
X1 a g b vss sg13_lv_nmos ad=1p as=2p pd=1u ps=2u w=1u l=0.13u
X2 b g a vss sg13_lv_nmos ad=2p as=1p pd=2u ps=1u w=1u l=0.13u
.ends t
"""
    (words,) = devices(merge(text))
    assert multiplier(words) == 2
    assert words[1:5] == ["a", "g", "b", "vss"]


def test_unequal_areas_stay_apart_in_both_orders():
    first = "X1 a g b vss sg13_lv_nmos ad=1p as=2p w=1u l=0.13u"
    second = "X2 a g b vss sg13_lv_nmos ad=2p as=2p w=1u l=0.13u"
    for pair in ([first, second], [second, first]):
        text = ".subckt t a b g vss\n" + "\n".join(pair) + "\n.ends t\n"
        assert [multiplier(w) for w in devices(merge(text))] == [1, 1]


def test_other_size_stays_apart_and_multipliers_add():
    text = """.subckt t p n
X1 p n cap_cmim l=2u w=2u m=2
X2 p n cap_cmim l=2u w=2u
X3 p n cap_cmim l=2.1u w=2u
.ends t
"""
    merged = devices(merge(text))
    assert sorted(multiplier(w) for w in merged) == [1, 3]
    three = next(w for w in merged if multiplier(w) == 3)
    assert "w=2u" in three and "l=2u" in three


# ---- GARBLED INPUT

@pytest.mark.parametrize("text", [
    "X1 a b cap_cmim l=2u w=2u\n",                                   # no .subckt
    ".subckt t a b\nX1 a b cap_cmim l=2u w=2u\n+ m=2\n.ends t\n",     # continuation
    ".subckt t a b\nM1 a b a a nch\n.ends t\n",                       # unread element
    ".subckt t a b\nX1 a b sg13_lv_nmos w=1u\n.ends t\n",            # MOS with two nodes
    ".subckt t a b\nX1 a b cap_cmim m=two\n.ends t\n",               # bad multiplier
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        merge(text)
