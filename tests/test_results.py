import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402

LOW = {"name": "osc_low_end", "max": 15.6, "unit": "GHz"}
HIGH = {"name": "osc_high_end", "min": 16.4, "unit": "GHz"}
BAND = {"name": "loop_bandwidth", "min": 4, "max": 12, "unit": "MHz"}


def test_margin_known_answer():
    assert results.margin(LOW, 14.7) == pytest.approx(0.9)
    assert results.margin(HIGH, 19.0) == pytest.approx(2.6)
    assert results.margin(HIGH, 16.0) == pytest.approx(-0.4)
    assert results.margin(BAND, 9.0) == pytest.approx(3.0)      # nearer the top
    assert results.margin(BAND, 5.0) == pytest.approx(1.0)      # nearer the bottom
    with pytest.raises(results.ResultsError):
        results.margin({"name": "x"}, 1.0)


@pytest.mark.parametrize("values", [[14.7, 15.1], [15.1, 14.7]])
def test_worst_in_both_orders(values):
    assert results.worst(LOW, values) == 15.1
    assert results.worst(HIGH, [v + 3 for v in values]) == 17.7
    assert results.worst(BAND, [5.0, 9.0] if values[0] < 15 else [9.0, 5.0]) == 5.0


def test_limit_text():
    assert results.limit_text(BAND) == "4 to 12 MHz"
    assert results.limit_text(LOW) == "≤ 15.6 GHz"
    assert results.limit_text(HIGH) == "≥ 16.4 GHz"


def test_values_missing_or_garbled(tmp_path):
    with pytest.raises(results.ResultsError, match="no values.csv"):
        results.read_values(tmp_path / "values.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nosc_low_end,tt,fourteen,GHz,schematic\n")
    with pytest.raises(results.ResultsError, match="garbled"):
        results.read_values(bad)
    head = tmp_path / "head.csv"
    head.write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError, match="header"):
        results.read_values(head)
    good = tmp_path / "good.csv"
    good.write_text("row,where,value,unit,netlist\nosc_low_end,tt temp=-40,14.7,GHz,schematic\n")
    assert results.read_values(good) == {"osc_low_end": [("tt temp=-40", 14.7, "schematic")]}


def test_replace_between_markers():
    text = f"intro\n{results.BEGIN}\nold\n{results.END}\nafter\n"
    assert results.replace_between(text, "new\n", "doc") == (
        f"intro\n{results.BEGIN}\nnew\n{results.END}\nafter\n")
    with pytest.raises(results.ResultsError):
        results.replace_between("no markers", "new\n", "doc")
    with pytest.raises(results.ResultsError):
        results.replace_between(f"{results.END}\n{results.BEGIN}\n", "new\n", "doc")


def test_pending_text(tmp_path):
    p = tmp_path / "pending"
    p.write_text("herzlock:spec:jitter   not built yet\n\nbench_flow the flow\n")
    assert results.pending_text(p) == "- `herzlock:spec:jitter`: not built yet\n- `bench_flow`: the flow\n"
    p.write_text("herzlock:spec:jitter\n")
    with pytest.raises(results.ResultsError, match="no reason"):
        results.pending_text(p)


def test_drawn_cells_named_beside_the_schematic(tmp_path):
    level = tmp_path / "level.sp"
    level.write_text(".subckt lvl a b\nxb a b capbank\n.ends lvl\n")
    deck = tmp_path / "d.sp"
    deck.write_text(f"title\n.include {level}\nx1 n1 n2 lvl ; capbank in a comment\n.end\n")
    plain = tmp_path / "p.sp"
    plain.write_text("title\nx1 a b coil\n* capbank named only in a comment\n.end\n")
    config = tmp_path / "x.toml"
    config.write_text('[[cell]]\nname = "capbank"\nlayout = "b.gds"\n'
                      '[[cell]]\nname = "coil"\n'
                      '[[bench]]\nname = "vco"\ncell = ["coil", "capbank"]\n'
                      f'[[bench]]\nname = "core"\ndeck = "{deck}"\n'
                      f'[[bench]]\nname = "pfd"\ndeck = "{plain}"\n')
    drawn = results.drawn_in_bench(config)
    assert drawn == {"vco": ["capbank"], "core": ["capbank"], "pfd": []}
    assert results.netlist_text("schematic", drawn["vco"]) == "schematic, capbank extracted"
    assert results.netlist_text("schematic", drawn["pfd"]) == "schematic"
    assert results.netlist_text("layout", ["capbank"]) == "extracted"


def test_missing_deck_fails(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text(f'[[bench]]\nname = "a"\ndeck = "{tmp_path / "none.sp"}"\n')
    with pytest.raises(results.ResultsError, match="no deck"):
        results.drawn_in_bench(config)


def test_deck_subckts_leaves_the_kit_out(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "cells.spice").write_text(".subckt capbank a b\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    own = tmp_path / "own.sp"
    own.write_text("xa a b coil\n.include $PDK_ROOT/cells.spice\n")
    assert results.deck_subckts(own) == {"a", "b", "coil"}      # its X line, not the kit's file
    own.write_text("xa a b coil\n.include $PDK_ROOT/gone.spice\n")
    with pytest.raises(results.ResultsError, match="no deck"):
        results.deck_subckts(own)
