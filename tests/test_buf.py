"""Known-answer, both-order and bad-input tests of the buffer bench's duty measurement."""
import math

import numpy as np
import pytest

from benches import buf
from benches.herz.measure import MeasureError

PERIOD = 62.5e-12
DT = 0.05e-12
ENV = {"corner": "tt", "vdd": 1.2, "vcc": 1.5, "temp": 27.0, "header": "header.spice",
       "netlist": "cells.spice", "dir": "."}


def trapezoid(t, duty, edge=10e-12, period=PERIOD):
    """+1 for `duty` of each period and -1 for the rest, with linear edges centred on the
    crossings, so the crossings of zero are exact."""
    x = np.mod(t, period)
    high = duty * period
    rise = np.clip((x + edge / 2) / edge, 0, 1) * np.clip((high + edge / 2 - x) / edge, 0, 1)
    wrap = np.clip((x - (period - edge / 2)) / edge, 0, 1)
    return 2 * np.maximum(rise, wrap) - 1


def write_wave(path, t, outp, outn, tank=None, ibuf=None):
    tank = 0.9 * np.sin(2 * math.pi * t / PERIOD) if tank is None else tank
    ibuf = np.full_like(t, -5e-3) if ibuf is None else ibuf
    rows = np.column_stack([t, outp, outn, tank, ibuf])
    with open(path, "w") as fh:
        fh.write("time outp outn tank ibuf\n")
        for row in rows:
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def pair(duty, t_end=2.0e-9, swing=0.3, cm=1.35):
    t = np.arange(0.0, t_end, DT)
    s = trapezoid(t, duty)
    return t, cm + swing / 2 * s, cm - swing / 2 * s


def test_known_answer_48_percent(tmp_path):
    t, p, n = pair(0.48)
    fig = buf.output_figures(write_wave(tmp_path / "w.txt", t, p, n), 0.5e-9, 1.5)
    assert fig["duty_pct"] == pytest.approx(48.0, abs=0.02)
    assert fig["duty_mean_pct"] == pytest.approx(48.0, abs=0.02)
    assert fig["f_out_ghz"] == pytest.approx(16.0, rel=1e-4)
    assert fig["swing_mv"] == pytest.approx(600.0, rel=1e-3)
    assert fig["outbuf_mw"] == pytest.approx(7.5, rel=1e-6)   # 5 mA drawn from 1.5 V


def test_swapped_outputs_give_the_complement(tmp_path):
    t, p, n = pair(0.48)
    fig = buf.output_figures(write_wave(tmp_path / "w.txt", t, n, p), 0.5e-9, 1.5)
    assert fig["duty_pct"] == pytest.approx(52.0, abs=0.02)


def test_crossing_is_differential(tmp_path):
    """Unequal swings move the differential crossing: 2 sin + 0.3 is above zero for
    50 + 100 asin(0.15) / pi percent of a period, which no single side's own mid level gives."""
    t = np.arange(0.0, 2.0e-9, DT)
    s = np.sin(2 * math.pi * t / PERIOD)
    fig = buf.output_figures(write_wave(tmp_path / "w.txt", t, 1.2 + 1.3 * s, 1.2 - 0.7 * s
                                        - 0.3), 0.5e-9, 1.5)
    assert fig["duty_pct"] == pytest.approx(50 + 100 * math.asin(0.15) / math.pi, abs=0.02)


def test_worst_duty_either_order():
    assert buf.worst_duty([48.0, 53.5]) == 53.5
    assert buf.worst_duty([53.5, 48.0]) == 53.5
    assert buf.worst_duty([47.5, 52.0]) == 47.5
    assert buf.worst_duty([52.0, 47.5]) == 47.5
    assert buf.worst_duty([48.0, 52.0]) == 52.0
    assert buf.worst_duty([52.0, 48.0]) == 52.0


def test_worst_cycle_is_reported(tmp_path):
    """Cycles alternating 47.8 and 51 % (the same pair started one cycle later, too): the worst
    is 47.8, the mean 49.4."""
    t = np.arange(0.0, 2.0e-9, DT)
    for start in (0, 1):
        x = np.mod(t, 2 * PERIOD)
        first = (x < PERIOD) if start == 0 else (x >= PERIOD)
        s = np.where(first, trapezoid(t, 0.478), trapezoid(t, 0.51))
        fig = buf.output_figures(write_wave(tmp_path / "w.txt", t, 1.35 + 0.15 * s,
                                            1.35 - 0.15 * s), 0.5e-9, 1.5)
        assert fig["duty_pct"] == pytest.approx(47.8, abs=0.02)
        assert fig["duty_mean_pct"] == pytest.approx(49.4, abs=0.02)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        buf.output_figures(tmp_path / "absent.txt", 0.5e-9, 1.5)
    t, p, n = pair(0.5)
    path = write_wave(tmp_path / "w.txt", t, p, n)
    lines = path.read_text().splitlines()
    garbled = list(lines)
    garbled[100] = garbled[100].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        buf.output_figures(tmp_path / "garbled.txt", 0.5e-9, 1.5)
    (tmp_path / "short.txt").write_text("\n".join(lines[:200]) + "\n1e-9 1.2\n")
    with pytest.raises(MeasureError, match="fields"):
        buf.output_figures(tmp_path / "short.txt", 0.5e-9, 1.5)
    (tmp_path / "nocol.txt").write_text("\n".join(["time outp outn tank"] +
                                                  [" ".join(x.split()[:4]) for x in lines[1:]]))
    with pytest.raises(MeasureError, match="no column ibuf"):
        buf.output_figures(tmp_path / "nocol.txt", 0.5e-9, 1.5)


def test_too_few_cycles_fail(tmp_path):
    t, p, n = pair(0.5, t_end=1.5e-9)
    with pytest.raises(MeasureError, match="rising differential crossings"):
        buf.output_figures(write_wave(tmp_path / "w.txt", t, p, n), 0.5e-9, 1.5)


def test_unsettled_runs_fail(tmp_path):
    t, p, n = pair(0.5)
    growing = (0.2 + 0.5 * t / 2e-9) * np.sin(2 * math.pi * t / PERIOD)
    with pytest.raises(MeasureError, match="still starting"):
        buf.output_figures(write_wave(tmp_path / "w.txt", t, p, n, tank=growing), 0.5e-9, 1.5)
    x = np.clip((t - 0.5e-9) / 1.3e-9, 0, 1)
    s = np.sign(np.sin(2 * math.pi * t / PERIOD) + np.sin(math.pi * (0.02 * x)))
    with pytest.raises(MeasureError, match="had not settled"):
        buf.output_figures(write_wave(tmp_path / "w.txt", t, 1.35 + 0.15 * s, 1.35 - 0.15 * s),
                           0.5e-9, 1.5)


def test_code_table_and_frequency_guard():
    assert set(buf.CODE_16G) == {"tt", "slow", "fast"}
    with pytest.raises(MeasureError, match="no band code"):
        buf.code_for(dict(ENV, corner="nokit"))
    buf.on_target(16.1, 41, sample=False)
    buf.on_target(15.9, 41, sample=False)
    buf.on_target(15.8, 41, sample=True)
    for f in (16.15, 15.85, float("nan")):
        with pytest.raises(MeasureError, match="renew CODE_16G"):
            buf.on_target(f, 41, sample=False)
    for f in (16.3, 15.7):
        with pytest.raises(MeasureError, match="renew CODE_16G"):
            buf.on_target(f, 41, sample=True)


def test_deck_puts_outbuf_on_its_own_supply(monkeypatch):
    text = buf.deck(ENV, 41)
    assert text.count("xbuf tp tn op on ibuf vccbuf 0 outbuf") == 1
    assert "vvccbuf vccbuf 0 {vcc}" in text
    assert text.count(".control") == 1 and "wrdata wave.txt outp outn tank ibuf" in text
    assert "code 41" in text.splitlines()[0]
    monkeypatch.setattr(buf.osc_level, "deck", lambda *a, **k: "* no buffer here\n.save v(tp)\n")
    with pytest.raises(MeasureError, match="hook"):
        buf.deck(ENV, 41)
