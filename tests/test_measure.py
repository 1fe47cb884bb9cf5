"""Known-answer, both-order and bad-input tests of the project's measurements."""
import math

import numpy as np
import pytest

from benches.herz import bands, measure
from benches.herz.measure import MeasureError


def sine(f, t_end, dt, phase=0.0, amp=0.4, offset=0.0):
    t = np.arange(0.0, t_end, dt)
    return t, offset + amp * np.sin(2 * math.pi * f * t + phase)


def pulse(period, duty, t_end, dt):
    t = np.arange(0.0, t_end, dt)
    v = np.where((t % period) < duty * period, 1.2, 0.0)
    return t, v


def test_frequency_known_answer():
    t, v = sine(16e9, 4e-9, 1.25e-12)
    f = measure.frequency(t, v, 0.0)
    assert f == pytest.approx(16e9, rel=1e-4)   # a factor of 2 or a half period would miss


def test_frequency_needs_cycles():
    t, v = sine(1e9, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, min_cycles=10)


def test_crossings_edges_not_swapped():
    t, v = pulse(1e-9, 0.3, 5e-9, 1e-12)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.3e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.6, "both")


def test_duty_known_answer_and_sense():
    t, v = pulse(1e-9, 0.3, 12e-9, 1e-12)
    assert measure.duty_pct(t, v, 0.6) == pytest.approx(30.0, abs=0.2)
    assert measure.duty_pct(t, 1.2 - v, 0.6) == pytest.approx(70.0, abs=0.2)


def test_lock_error_sign_and_size():
    period = 2e-9 * (1 + 20e-6)          # slower than 500 MHz by 20 ppm
    edges = np.arange(40) * period
    err = measure.lock_error_ppm(edges, 500e6)
    assert err == pytest.approx(-20.0, abs=0.01)
    edges = np.arange(40) * 2e-9 / (1 + 40e-6)
    assert measure.lock_error_ppm(edges, 500e6) == pytest.approx(40.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.lock_error_ppm(edges[:10], 500e6)


def test_phase_error_sign():
    ref = np.arange(10) * 2e-9 + 1e-9
    fb = ref + 100e-12                   # the feedback lags: the reference leads
    assert measure.phase_errors(ref, fb)[0] == pytest.approx(100e-12)
    assert measure.first_phase_step(ref, ref - 150e-12, 2.5e-9) == pytest.approx(-150e-12)


def test_settle_time():
    times = np.arange(10.0)
    errs = np.array([50, 30, 25, 10, 21, 5, 4, 3, 2, 1])
    assert measure.settle_time(times, errs, 20) == 5.0
    with pytest.raises(MeasureError):
        measure.settle_time(times, errs[::-1], 20)


def test_power_known_answer():
    t = np.linspace(0, 10e-9, 101)
    p = measure.mean_power_w(t, {"vcc": np.full(101, -10e-3), "vdd": np.full(101, -1e-3)},
                             {"vcc": 1.5, "vdd": 1.2}, 0, 10e-9)
    assert p == pytest.approx(16.2e-3)
    with pytest.raises(MeasureError):
        measure.mean_power_w(t, {"vcc": np.zeros(101)}, {"vdd": 1.2}, 0, 10e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_orders(order):
    items = list({"a": 3.0, "b": 7.0, "c": -1.0}.items())[::order]
    assert measure.worst(dict(items)) == ("b", 7.0)
    assert measure.worst(dict(items), largest=False) == ("c", -1.0)
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan"), "b": 1.0})


def test_read_wrdata(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n")
    data = measure.read_wrdata(good)
    assert list(data) == ["time", "v(a)"] and data["v(a)"][2] == 0.3
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 0.1\n 1e-12 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 0.1\n 1e-12\n")
    with pytest.raises(MeasureError, match="fields"):
        measure.read_wrdata(short)
    nohead = tmp_path / "nohead.txt"
    nohead.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasureError, match="first line"):
        measure.read_wrdata(nohead)


def synthetic_table(step=50e6, kvco=400e6, f0=18.2e9, dip=None):
    table = {}
    for c in range(64):
        f_mid = f0 - step * c
        if dip is not None and c == dip:
            f_mid += 1.5 * step           # a bank that is not monotonic at code `dip`
        for v in (0.3, 0.6, 0.9):
            table[(c, v)] = f_mid + kvco * (v - 0.6)
    return table


def test_band_figures_known_answer():
    fig = bands.figures(synthetic_table(), 0.3, 0.6, 0.9)
    assert fig["f_high_ghz"] == pytest.approx(18.2 + 0.12)
    assert fig["f_low_ghz"] == pytest.approx((18.2e9 - 63 * 50e6 - 120e6) / 1e9)
    assert fig["step_min_mhz"] == pytest.approx(50.0)
    span = 240e6
    assert fig["overlap_min_pct"] == pytest.approx(100 * (span - 50e6) / span)
    assert fig["kvco_min_mhz_per_v"] == pytest.approx(400.0)
    assert fig["reach_up_mhz"] == pytest.approx(120.0)
    assert fig["code_16g"] == 44


def test_band_figures_catch_a_reversed_step():
    fig = bands.figures(synthetic_table(dip=20), 0.3, 0.6, 0.9)
    assert fig["step_min_mhz"] < 0 and fig["step_min_code"] == 19


@pytest.mark.parametrize("end", [0.3, 0.9])
def test_band_step_is_the_lesser_of_the_window_ends(end):
    table = synthetic_table()
    table[(30, end)] -= 8e6            # code 30 sits 8 MHz lower at one end only
    fig = bands.figures(table, 0.3, 0.6, 0.9)
    assert fig["step_min_mhz"] == pytest.approx(42.0) and fig["step_min_code"] == 30


def test_band_figures_missing_code():
    table = synthetic_table()
    del table[(17, 0.9)]
    with pytest.raises(MeasureError, match="code 17"):
        bands.figures(table, 0.3, 0.6, 0.9)


def test_band_figures_at_the_range_ends():
    """Without every code at vmid: the codes around 16 GHz serve, and no step is given."""
    table = synthetic_table()
    lo = {c: table[(c, 0.3)] for c in range(64)}
    hi = {c: table[(c, 0.9)] for c in range(64)}
    codes = bands.mid_candidates(lo, hi)
    assert codes == [42, 43, 44, 45, 46]
    part = {k: f for k, f in table.items() if k[1] != 0.6 or k[0] in codes}
    fig = bands.figures(part, 0.3, 0.6, 0.9, all_mid=False)
    full = bands.figures(table, 0.3, 0.6, 0.9)
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "code_16g", "reach_up_mhz",
                 "reach_down_mhz", "kvco_min_mhz_per_v"):
        assert fig[name] == pytest.approx(full[name])
    assert fig["step_min_mhz"] == pytest.approx(full["step_min_mhz"])
    # the nearest code at the edge of the codes run: its neighbour may be nearer, so it fails
    edge = {k: f for k, f in table.items() if k[1] != 0.6 or k[0] in (44, 45, 46)}
    with pytest.raises(MeasureError, match="neighbour 43"):
        bands.figures(edge, 0.3, 0.6, 0.9, all_mid=False)
    with pytest.raises(MeasureError, match="vtune 0.600"):
        bands.figures({k: f for k, f in table.items() if k[1] != 0.6}, 0.3, 0.6, 0.9, all_mid=False)
    hi[12] = float("nan")
    with pytest.raises(MeasureError, match="code 12"):
        bands.mid_candidates(lo, hi)
    del hi[12]
    with pytest.raises(MeasureError, match="different codes"):
        bands.mid_candidates(lo, hi)


CARRIES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 55, 56, 59, 60, 61, 62, 63)


def test_band_figures_on_the_carry_codes():
    """A table of the bank's carries gives the whole table's ends, overlap and gain; a step
    made large at the 31 -> 32 carry is found there."""
    from benches import vco
    assert {0, 63} <= set(vco.CARRY_CODES)
    assert all({2 ** j - 1, 2 ** j} <= set(vco.CARRY_CODES) for j in range(6))
    table = synthetic_table()
    part = {k: f for k, f in table.items() if k[0] in CARRIES and k[1] != 0.6}
    part.update({(c, v): table[(c, v)] for c in (42, 43, 44, 45, 46) for v in (0.3, 0.6, 0.9)})
    codes = sorted({c for c, _ in part})
    fig = bands.figures(part, 0.3, 0.6, 0.9, all_mid=False, codes=codes)
    full = bands.figures(table, 0.3, 0.6, 0.9)
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "code_16g", "reach_up_mhz",
                 "kvco_min_mhz_per_v"):
        assert fig[name] == pytest.approx(full[name])
    wide = dict(part)
    for c in range(32, 64):
        for v in (0.3, 0.6, 0.9):
            if (c, v) in wide:
                wide[(c, v)] -= 100e6          # 150 MHz from 31 to 32, 50 elsewhere
    fig = bands.figures(wide, 0.3, 0.6, 0.9, all_mid=False, codes=codes)
    assert fig["overlap_min_code"] == 31
    assert fig["overlap_min_pct"] == pytest.approx(100 * (240e6 - 150e6) / 240e6)
    assert fig["step_min_mhz"] == pytest.approx(50.0)


def test_band_part_needs_its_ends():
    table = synthetic_table()
    for drop in (0, 63):
        codes = [c for c in CARRIES if c != drop]
        with pytest.raises(MeasureError, match="codes 0 and 63"):
            bands.figures(table, 0.3, 0.6, 0.9, codes=codes)
    with pytest.raises(MeasureError, match="adjacent"):
        bands.figures(table, 0.3, 0.6, 0.9, codes=[0, 2, 63])
    with pytest.raises(MeasureError, match="code 16 at"):
        bands.figures({k: f for k, f in table.items() if k[0] != 16}, 0.3, 0.6, 0.9,
                      codes=CARRIES)


@pytest.mark.parametrize("target", [16e9, 17.0e9, 15.3e9])
def test_mid_candidates_on_the_carry_codes(target):
    """Interpolated between the carries, the code nearest the target is the whole table's."""
    table = synthetic_table()
    lo = {c: table[(c, 0.3)] for c in range(64)}
    hi = {c: table[(c, 0.9)] for c in range(64)}
    want = bands.mid_candidates(lo, hi, target)
    assert bands.mid_candidates({c: lo[c] for c in CARRIES}, {c: hi[c] for c in CARRIES},
                                target) == want
    rising = {c: 10e9 + 50e6 * c for c in CARRIES}
    with pytest.raises(MeasureError, match="does not fall"):
        bands.mid_candidates(rising, rising, target)


def test_mid_candidates_follow_the_target():
    table = synthetic_table()
    lo = {c: table[(c, 0.3)] for c in range(64)}
    hi = {c: table[(c, 0.9)] for c in range(64)}
    assert bands.mid_candidates(lo, hi, 18.2e9) == [0, 1, 2]
    assert bands.mid_candidates(lo, hi, 18.2e9 - 63 * 50e6) == [61, 62, 63]


def test_write_table_complete_and_partial(tmp_path):
    freqs = {c: 18.2e9 - 50e6 * c for c in range(64)}
    path = tmp_path / "t.txt"
    bands.write_table(path, freqs, "note")
    lines = path.read_text().splitlines()
    assert lines[0] == "# note" and lines[1] == "0 18.200000" and lines[-1] == "63 15.050000"
    del freqs[5]
    with pytest.raises(MeasureError, match="no code 5"):
        bands.write_table(path, freqs, "note")
    bands.write_table(path, {32: 16.2e9, 0: 18.2e9}, "part", complete=False)
    assert path.read_text().splitlines()[1:] == ["0 18.200000", "32 16.200000"]
    with pytest.raises(MeasureError, match="code 64"):
        bands.write_table(path, {64: 16e9}, "part", complete=False)
    with pytest.raises(MeasureError, match="code 3"):
        bands.write_table(path, {3: float("nan")}, "part", complete=False)


def test_gain_at_lock():
    v = np.arange(0.3, 0.9001, 0.025)
    f = 15.9e9 + 375e6 * (v - 0.3) + 20e6 * np.sin(math.pi * (v - 0.3) / 0.6)
    g = bands.gain_at_lock(v, f)
    assert g["kvco_mean_mhz_per_v"] == pytest.approx(375.0, rel=1e-6)
    assert g["kvco_peak_over_mean"] > 1.0
    assert 0.3 < g["vtune_lock_v"] < 0.9
    with pytest.raises(MeasureError):
        bands.gain_at_lock(v[::-1], f[::-1])


def test_divides_by_sixteen():
    from benches.herz.osc_level import divides_by
    t = np.arange(0.0, 3e-9, 0.5e-12)
    tank = np.sin(2 * math.pi * 16e9 * t)
    by16 = np.sin(2 * math.pi * 1e9 * t + 0.3)
    by8 = np.sin(2 * math.pi * 2e9 * t + 0.3)
    assert divides_by(t, tank, by16, 16, 1e-9)
    assert not divides_by(t, tank, by8, 16, 1e-9)
    by17 = np.sin(2 * math.pi * 16e9 / 17 * t + 0.3)
    assert not divides_by(t, tank, by17, 16, 0.5e-9)      # one slip a period
    late = np.sin(2 * math.pi * 1e9 * (t - 3e-12 * t / 1e-9) + 0.3)
    assert divides_by(t, tank, late, 16, 1e-9)             # a delay drifting by 3 ps a ns
    assert not divides_by(t, tank, np.zeros_like(t) - 0.1, 16, 1e-9)   # a dead divider


@pytest.mark.parametrize("offset", [0.0, 20e6, -20e6, 30e6])
def test_drift_brackets_16ghz_known_answer(monkeypatch, tmp_path, offset):
    from benches import drift
    from benches.herz import osc_level
    calls = []

    def fake(env, folder, code, vtune, chain=False, t_stop=None, temp=None, tail_code=None):
        assert tail_code == 4             # the search runs at the coarse trim's tail code
        calls.append(code)
        return {"f": 18.2e9 + offset - 50e6 * code, "div_ok": None}

    monkeypatch.setattr(osc_level, "measure_run", fake)
    found = drift.bracket({}, tmp_path, -40.0, 4)
    above = max(c for c in range(64) if 18.2e9 + offset - 50e6 * c > 16e9)
    assert sorted(found) == [above, above + 1]            # just above and just below 16 GHz
    assert found[above] > 16e9 >= found[above + 1]
    assert len(set(calls)) <= 8          # a bisection, not a sweep of all 64 codes


def test_bench_main_fails_without_figure(capsys):
    from benches.herz import spice

    def broken():
        raise MeasureError("no wave.txt")

    with pytest.raises(SystemExit) as exc:
        spice.bench_main(broken, "vco")
    assert exc.value.code == 1
    out = capsys.readouterr()
    assert "vco bench failed: no wave.txt" in out.err and "=" not in out.out
    with pytest.raises(SystemExit) as exc:
        spice.bench_main(lambda: 0, "vco")
    assert exc.value.code == 0


def test_table_runs_are_longer_when_cold():
    from benches.herz import osc_level
    assert osc_level.run_length({"temp": 27.0}) == osc_level.T_RUN
    assert osc_level.run_length({"temp": 105.0}) == osc_level.T_RUN
    assert osc_level.run_length({"temp": -40.0}) == osc_level.T_RUN_COLD
    assert osc_level.run_length({"temp": 27.0}, temp=-40.0) == osc_level.T_RUN_COLD    # the run's own
    assert osc_level.run_length({"temp": -40.0}, temp=105.0) == osc_level.T_RUN
    assert osc_level.T_RUN_COLD >= 2 * osc_level.T_RUN


def test_peak_swing_known_answer():
    t = np.linspace(0, 2e-9, 4001)
    v = 1.5 + 0.6 * np.sin(2 * np.pi * 16e9 * t) + np.where(t > 1e-9, 0.0, 0.4) * np.sin(2 * np.pi * 16e9 * t)
    assert measure.peak_swing(t, v, 1.0e-9) == pytest.approx(0.6, rel=0.01)
    assert measure.peak_swing(t, v, 0.1e-9, 0.9e-9) == pytest.approx(1.0, rel=0.01)


def test_peak_swing_needs_cycles():
    t = np.linspace(0, 2e-9, 4001)
    with pytest.raises(MeasureError):
        measure.peak_swing(t, np.full_like(t, 1.5), 1e-9)
    with pytest.raises(MeasureError):
        measure.peak_swing(t, np.sin(2 * np.pi * 16e9 * t), 3e-9)


def test_level_at():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.2, 0.0])
    assert measure.level_at(t, v, 0.5e-9) == pytest.approx(0.6)
    assert measure.level_at(t, v, 1.5e-9) == pytest.approx(0.6)
    assert measure.level_at(t, v, 2e-9 * (1 + 1e-9)) == pytest.approx(0.0)   # the stop time
    with pytest.raises(MeasureError):
        measure.level_at(t, v, 2.1e-9)
