import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.herz import osc_level  # noqa: E402
from benches.herz import pushing  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

F0 = 16.0e9
K_VDD = -132e6      # Hz/V, the review's figures at slow
K_VCC = -119e6
ENV = {"corner": "slow", "vdd": 1.14, "vcc": 1.425, "temp": 105.0, "header": "header.spice",
       "netlist": "cells.spice"}


def oscillator(supply, offset):
    """A tank pushed linearly by both supplies, with a bow that the central difference drops."""
    k = {"vdd": K_VDD, "vcc": K_VCC}[supply]
    return F0 + k * offset + 2e9 * offset ** 2


def runs(step=pushing.STEP):
    return {(s, d): oscillator(s, d) for s, d in pushing.points(step)}


# ---- KNOWN ANSWERS

def test_slopes_known_answer():
    k = pushing.slopes(runs())
    assert k["vdd"] == pytest.approx(K_VDD, rel=1e-9)
    assert k["vcc"] == pytest.approx(K_VCC, rel=1e-9)


def test_measure_runs_each_supply_both_ways():
    asked = []

    def run(supply, offset):
        asked.append((supply, round(offset, 6)))
        return oscillator(supply, offset)

    k = pushing.measure(run, workers=1)
    assert sorted(asked) == [("vcc", -0.025), ("vcc", 0.025), ("vdd", -0.025), ("vdd", 0.025)]
    assert k["vdd"] == pytest.approx(K_VDD, rel=1e-9)
    assert k["vcc"] == pytest.approx(K_VCC, rel=1e-9)


def test_run_length_longer_when_cold():
    assert pushing.run_length(-40.0) > pushing.run_length(27.0) >= 3e-9


# ---- SIGN AND ORDER

def test_swapped_runs_flip_the_sign():
    freqs = runs()
    freqs[("vdd", -0.025)], freqs[("vdd", 0.025)] = freqs[("vdd", 0.025)], freqs[("vdd", -0.025)]
    k = pushing.slopes(freqs)
    assert k["vdd"] == pytest.approx(-K_VDD, rel=1e-9)
    assert k["vcc"] == pytest.approx(K_VCC, rel=1e-9)


def test_supplies_are_not_mixed_up():
    freqs = {(("vcc" if s == "vdd" else "vdd"), d): f for (s, d), f in runs().items()}
    k = pushing.slopes(freqs)
    assert k["vdd"] == pytest.approx(K_VCC, rel=1e-9)
    assert k["vcc"] == pytest.approx(K_VDD, rel=1e-9)


# ---- MISSING OR GARBLED INPUT

@pytest.mark.parametrize("gone", pushing.points())
def test_a_missing_run_fails(gone):
    freqs = runs()
    del freqs[gone]
    with pytest.raises(MeasureError):
        pushing.slopes(freqs)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -16e9, None])
def test_a_garbled_frequency_fails(bad):
    freqs = runs()
    freqs[("vcc", 0.025)] = bad
    with pytest.raises(MeasureError):
        pushing.slopes(freqs)


@pytest.mark.parametrize("step", [0.0, -0.025, float("nan")])
def test_a_bad_step_fails(step):
    with pytest.raises(MeasureError):
        pushing.slopes(runs(), step)


def test_runs_of_another_step_fail():
    with pytest.raises(MeasureError):
        pushing.slopes(runs(0.05), 0.025)


# ---- THE OSCILLATOR BENCH'S DECK

def test_deck_moves_vdd_and_the_logic_levels_only():
    base = osc_level.deck(ENV, 24, 0.6, 3.5e-9)
    up = osc_level.deck(ENV, 24, 0.6, 3.5e-9, dvdd=0.025)
    assert "vvdd vdd 0 {vdd+0.0250}\n" in up and "vvcc vcc 0 {vcc}\n" in up
    assert "{vdd}" not in up
    # supply, en, band bits 3 and 4, and the tail table's code at slow, 105 C (5: bits 0 and 2)
    assert up.count("{vdd+0.0250}") == base.count("{vdd}") == 6
    assert re.search(r"\.ic v\(tp\)=1\.4750 v\(tn\)=1\.3750", up)


def test_deck_moves_vcc_down_and_its_start():
    down = osc_level.deck(ENV, 24, 0.6, 3.5e-9, dvcc=-0.025)
    assert "vvcc vcc 0 {vcc-0.0250}\n" in down and "vvdd vdd 0 {vdd}\n" in down
    assert re.search(r"\.ic v\(tp\)=1\.4500 v\(tn\)=1\.3500", down)


def test_a_deck_without_its_supply_cannot_be_moved():
    with pytest.raises(MeasureError):
        osc_level.supplies_moved("vvcc vcc 0 {vcc}\n", 0.025, 0.0)


def test_rerun_deck_leaves_klu_out():
    assert ".option method=trap klu gmin=1e-9\n" in osc_level.deck(ENV, 24, 0.6, 3.5e-9)
    assert ".option method=trap gmin=1e-9\n" in osc_level.deck(ENV, 24, 0.6, 3.5e-9, klu=False)


def test_a_failed_run_is_rerun_once_without_klu(monkeypatch, tmp_path):
    decks_run = []

    def fake_run(deck, folder, outputs, **kw):
        decks_run.append(deck)
        if len(decks_run) == 1:
            raise osc_level.spice.SpiceError("Error: Transient op failed, timestep too small")
        raise osc_level.spice.SpiceError("stop here")

    monkeypatch.setattr(osc_level.spice, "run", fake_run)
    with pytest.raises(osc_level.spice.SpiceError, match="stop here"):
        osc_level.measure_run(ENV, tmp_path, 24, 0.6)
    assert " klu " in decks_run[0] and " klu " not in decks_run[1]
    assert (tmp_path / "retry.txt").exists()
