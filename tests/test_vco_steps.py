"""Stepped oscillator runs: code order, segment plan, slicing and failures."""
import math

import numpy as np
import pytest

from benches.herz import measure, steps
from benches.herz.measure import MeasureError

SETTLE = (1e-9, 2e-9, 3e-9, 5e-9, 9e-9, 17e-9)


def judge(t, tank, div, t_from):
    from benches.vco import divides_by
    return divides_by(t, tank, div, 16, t_from)


def test_gray_order_covers_every_code_once():
    path = steps.gray_order(range(64))
    assert sorted(path) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(path[:-1], path[1:]))
    assert steps.order(range(64), SETTLE) == path
    assert steps.gray_order(list(range(63, -1, -1))) == path        # the order given is ignored
    with pytest.raises(MeasureError):
        steps.gray_order([3, 64])
    with pytest.raises(MeasureError):
        steps.gray_order([5, 5])


def test_split_keeps_the_path_and_cuts_at_the_slowest_changes():
    path = steps.gray_order(range(64))
    runs = steps.split(path, SETTLE, 4)
    assert [c for run in runs for c in run] == path
    assert [len(r) for r in runs] == [16, 16, 16, 16]                # cut at bit 5 and both bit 4s
    for run in runs:
        assert len({c >> 4 for c in run}) == 1
    assert steps.split(path, SETTLE, 1) == [path]


def test_order_of_a_few_codes_is_the_cheapest_path():
    codes = [38, 39, 40, 41, 42]
    path = steps.order(codes, SETTLE)
    assert sorted(path) == codes
    best = min(steps.path_time(list(p), SETTLE) for p in __import__("itertools").permutations(codes))
    assert steps.path_time(path, SETTLE) == pytest.approx(best)
    assert steps.order(codes[::-1], SETTLE) == path


def test_plan_times_and_bit_drivers():
    segs = steps.plan([0, 1, 3, 2], SETTLE, 20e-9, 0.5e-9)
    assert [s.code for s in segs] == [0, 1, 3, 2]
    assert segs[0].t_start == 0.0 and segs[0].t_end == pytest.approx(20e-9)
    assert segs[1].t_end - segs[1].t_start == pytest.approx(1.5e-9)      # bit 0 changed
    assert segs[2].t_end - segs[2].t_start == pytest.approx(2.5e-9)      # bit 1 changed
    assert segs[3].t_start == pytest.approx(segs[2].t_end)
    longer = steps.plan([0, 1, 3, 2], SETTLE, 20e-9, 0.5e-9, t_min=2e-9)
    assert [s.t_end - s.t_start for s in longer[1:]] == pytest.approx([2e-9, 2.5e-9, 2e-9])
    txt = steps.bit_drivers(segs)
    assert "PWL(0 0 2e-08 0 2.005e-08 {vdd}" in txt                     # b0 rises at 20 ns
    assert "vlg_b5 lg_b5 0 0\n" in txt                                   # b5 stays low, no PWL
    shifted = steps.plan([0, 1, 3, 2], SETTLE, 20e-9, 0.5e-9, shift=7e-12)
    assert shifted[1].t_start == pytest.approx(20e-9 + 7e-12)


def stepped_wave(segments, freqs, dt=1.25e-12, n_div=None):
    """Tank and divide-by-16 output with each segment at its own frequency, phase continuous;
    n_div maps a code to another ratio for its segment."""
    t = np.arange(0.0, segments[-1].t_end + dt / 2, dt)
    f = np.empty_like(t)
    ratio = np.full_like(t, 16.0)
    for seg, fs in zip(segments, freqs):
        sel = (t >= seg.t_start) & (t <= seg.t_end)
        f[sel] = fs
        if n_div and seg.code in n_div:
            ratio[sel] = n_div[seg.code]
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(f[:-1] * dt)])
    div_phase = np.concatenate([[0.0], np.cumsum((np.diff(phase) / ratio[:-1]))]) + 0.3
    return t, np.sin(phase), np.sin(div_phase)


def test_segments_known_answer():
    codes = [8, 9, 11, 10]
    freqs = [15.0e9, 16.0e9, 17.5e9, 14.2e9]
    segs = steps.plan(codes, SETTLE, 4e-9, 0.5e-9, 1.8e-9)
    t, tank, div = stepped_wave(segs, freqs)
    res = steps.measure_segments(t, tank, div, segs, 0.5e-9, judge)
    assert [r["code"] for r in res] == codes
    for r, f in zip(res, freqs):
        assert r["f"] == pytest.approx(f, rel=2e-4)      # a swapped segment or a factor 2 misses
        assert r["div_ok"] is True
        assert abs(r["drift"]) < 1e6
    # a segment measured over the wrong span reads its neighbour
    wrong = [steps.Segment(s.code, s.t_start, s.t_end) for s in segs]
    wrong[1], wrong[2] = (steps.Segment(9, segs[2].t_start, segs[2].t_end),
                          steps.Segment(11, segs[1].t_start, segs[1].t_end))
    swapped = steps.measure_segments(t, tank, div, wrong, 0.5e-9, judge)
    assert swapped[1]["f"] == pytest.approx(17.5e9, rel=2e-4)


def test_divider_verdict_a_segment():
    codes = [0, 1, 3]
    segs = steps.plan(codes, SETTLE, 4e-9, 0.5e-9, 1.8e-9)
    t, tank, div = stepped_wave(segs, [16e9, 15.8e9, 15.5e9], n_div={1: 8.0, 3: 17.0})
    res = steps.measure_segments(t, tank, div, segs, 0.5e-9, judge)
    assert [r["div_ok"] for r in res] == [True, False, False]
    assert [r["div_ok"] for r in steps.measure_segments(t, tank, div, segs, 0.5e-9)] == [None] * 3


def test_missing_segment_or_dead_tank_fails():
    segs = steps.plan([0, 1, 3], SETTLE, 4e-9, 0.5e-9)
    t, tank, div = stepped_wave(segs, [16e9, 15.8e9, 15.5e9])
    cut = t < segs[2].t_start + 0.2e-9
    with pytest.raises(MeasureError, match="code 3"):
        steps.measure_segments(t[cut], tank[cut], div[cut], segs, 0.5e-9, judge)
    dead = tank.copy()
    dead[(t > segs[1].t_start + 0.3e-9) & (t < segs[1].t_end)] = -0.1
    with pytest.raises(MeasureError, match="code 1"):
        steps.measure_segments(t, dead, div, segs, 0.5e-9, judge)
    short = [steps.Segment(0, 0.0, 0.8e-9)]
    with pytest.raises(MeasureError, match="shorter"):
        steps.measure_segments(t, tank, div, short, 0.5e-9, judge)


def fake_env(tmp_path):
    return {"header": "h", "netlist": "n", "dir": str(tmp_path), "corner": "tt",
            "vdd": 1.2, "vcc": 1.5, "temp": 27.0}


def test_stepped_run_reads_its_waveform(monkeypatch, tmp_path):
    from benches import vco
    from benches.herz import spice
    path = [0, 1, 3, 2]
    freqs = {0: 18.2e9, 1: 18.1e9, 3: 17.9e9, 2: 18.0e9}

    def fake_run(deck_text, folder, outputs, timeout_s=3600, nice=0):
        assert "sg13g2_buf_2" in deck_text and "PWL(" in deck_text
        segs = steps.plan(path, vco.SETTLE, vco.T_FIRST, vco.T_STEP, vco.T_DIV_MIN)
        t, tank, div = stepped_wave(segs, [freqs[c] for c in path], dt=2.5e-12)
        rows = np.column_stack([t, tank, div, np.full_like(t, 0.6)])
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "wave.txt", rows, header="time tank div16 vmid_v", comments="")
        return "Total analysis time (seconds) = 12.5\n"

    monkeypatch.setattr(spice, "run", fake_run)
    out = vco.measure_codes(fake_env(tmp_path), tmp_path / "lo", [3, 2, 1, 0], 0.3, pieces=1)
    assert set(out["f"]) == set(freqs)
    for c, f in freqs.items():
        assert out["f"][c] == pytest.approx(f, rel=2e-4)
        assert out["div_ok"][c] is True
    assert out["cpu_s"] == pytest.approx(12.5)


def test_stepped_run_fails_on_garbled_or_short_output(monkeypatch, tmp_path):
    from benches import vco
    from benches.herz import spice

    def garbled(deck_text, folder, outputs, timeout_s=3600, nice=0):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "wave.txt").write_text("time tank div16 vmid_v\n0 0.1 0.1 0.6\n1e-12 0.2 x 0.6\n")
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(MeasureError, match="not a number"):
        vco.stepped_run(fake_env(tmp_path), tmp_path / "g", [0, 1], 0.3)

    def short(deck_text, folder, outputs, timeout_s=3600, nice=0):
        segs = steps.plan([0, 1], vco.SETTLE, vco.T_FIRST, vco.T_STEP, vco.T_DIV_MIN)
        t, tank, div = stepped_wave(segs, [18e9, 17.9e9], dt=2.5e-12)
        keep = t < segs[1].t_start + 0.5e-9
        rows = np.column_stack([t[keep], tank[keep], div[keep], np.full(keep.sum(), 0.6)])
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "wave.txt", rows, header="time tank div16 vmid_v", comments="")
        return ""

    monkeypatch.setattr(spice, "run", short)
    with pytest.raises(MeasureError, match="before code 1"):
        vco.stepped_run(fake_env(tmp_path), tmp_path / "s", [0, 1], 0.3)


def test_collect_refuses_a_code_twice():
    from benches import vco
    one = {"segments": [{"code": 4, "f": 1.0, "drift": 0.0, "div_ok": True}], "cpu_s": 1.0}
    with pytest.raises(MeasureError, match="code 4"):
        vco.collect([one, one])


def test_drift_bracket_rules():
    from benches import drift
    assert drift.bracket({39: 16.04e9, 40: 16.0e9}) == {"above": 39, "below": 40}  # equal is below
    assert drift.bracket({39: 16.04e9, 41: 15.9e9}) is None                       # not adjacent
    assert drift.bracket({0: 15.9e9}) == {"below": 0}
    assert drift.bracket({63: 16.1e9}) == {"above": 63}
    assert drift.next_codes({}) == list(drift.PROBES)
    nxt = drift.next_codes({16: 17.2e9, 48: 15.4e9})
    assert len(nxt) == 4 and all(16 < c < 48 for c in nxt)
    with pytest.raises(MeasureError, match="does not fall"):
        drift.next_codes({16: 15.4e9, 48: 17.2e9})


@pytest.mark.parametrize("slope", [-40e6, -60e6])
def test_drift_bracket_search_from_either_side(slope):
    from benches import drift
    for start in (18.6e9, 17.0e9, 16.2e9):
        def f(code):
            return start + slope * code
        seen = {}
        for _ in range(drift.ROUNDS):
            codes = drift.next_codes(seen)
            if not codes:
                break
            seen.update({c: f(c) for c in codes})
        pair = drift.bracket(seen)
        truth = [c for c in range(64) if f(c) > 16e9]
        if not truth:
            assert pair == {"below": 0}
        elif truth[-1] == 63:
            assert pair == {"above": 63}
        else:
            assert pair == {"above": truth[-1], "below": truth[-1] + 1}


@pytest.mark.parametrize("temp", [27.0, 105.0])
def test_vco_main_prints_every_figure(monkeypatch, tmp_path, capsys, temp):
    from benches import vco
    from benches.herz import spice

    def f_of(code, vtune):
        v = 0.55 if vtune is None else vtune
        return 18.7e9 - 62e6 * code + 380e6 * (v - 0.55)

    def fake_stepped(env, folder, path, vtune, temp=None, divider=True, nice=10, direct=False):
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "wave.txt", np.array([[0, 0, 0, 0.55], [1e-9, 0, 0, 0.55]]),
                   header="time tank div16 vmid_v", comments="")
        segs = [{"code": c, "f": f_of(c, vtune), "drift": 0.1e6,
                 "div_ok": (True if divider else None)} for c in path]
        return {"segments": segs, "cpu_s": 60.0}

    def fake_single(env, folder, code, vtune, long, t_stop=None, temp=None, nice=10,
                    direct=False):
        return {"f": f_of(code, vtune), "div_ok": None, "cpu_s": 30.0}

    monkeypatch.setattr(vco, "stepped_run", fake_stepped)
    monkeypatch.setattr(vco, "measure_run", fake_single)
    monkeypatch.setattr(spice, "environment", lambda: dict(fake_env(tmp_path), temp=temp))
    assert vco.main() == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    names = ["f_low_ghz", "f_high_ghz", "overlap_min_pct", "divider_errors", "overlap_min_code",
             "kvco_min_mhz_per_v", "code_16g", "f_mid_16g_ghz", "reach_up_mhz",
             "reach_down_mhz", "vmid_v", "step_drift_max_mhz", "cpu_core_min", "wall_min"]
    if temp == 27.0:
        names += ["step_min_mhz", "step_min_code", "kvco_lock_mhz_per_v",
                  "kvco_mean_mhz_per_v", "kvco_peak_over_mean", "vtune_lock_v"]
    assert sorted(out) == sorted(names)
    assert float(out["divider_errors"]) == 0
    assert float(out["f_high_ghz"]) == pytest.approx(f_of(0, 0.9) / 1e9)
    assert float(out["f_low_ghz"]) == pytest.approx(f_of(63, 0.3) / 1e9)
    assert float(out["reach_up_mhz"]) == pytest.approx(380 * 0.35, rel=1e-6)
    runs = 2 * vco.PIECES_END + (vco.PIECES_MID if temp == 27.0 else vco.PIECES_NEAR)
    gain = 13 * 30.0 if temp == 27.0 else 0.0
    assert float(out["cpu_core_min"]) == pytest.approx((runs * 60.0 + gain) / 60)


def test_code_jobs_default_pieces(monkeypatch, tmp_path):
    from benches import vco
    monkeypatch.setenv("HERZ_WORKERS", "3")
    jobs, folders = vco.code_jobs(fake_env(tmp_path), tmp_path, range(64), 0.3)
    slow = sum(1 for b in range(6) if vco.SETTLE[b] >= vco.T_FIRST)
    assert len(jobs) == 2 ** slow and len(folders) == len(jobs)
    jobs, _ = vco.code_jobs(fake_env(tmp_path), tmp_path, [40, 41], 0.3)
    assert len(jobs) == 2                                  # one a worker, never more than codes
