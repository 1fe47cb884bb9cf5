"""Known-answer, both-order and bad-input tests of the lock, slip and model-agreement measures."""
import math

import numpy as np
import pytest

from benches.herz import measure
from benches.herz.measure import MeasureError

T_REF = 2e-9
F_REF = 500e6


def steady(n, period=T_REF, start=0.0):
    return start + np.arange(n) * period


def discrete_loop(gain, cycles=60, step=120e-12, sub=100):
    """Phase error at each reference edge of the as-built loop after a phase step from lock:
    one charge a cycle from a 240 uA pump into R1 11 kohm, C1 54 pF, C2 0.6 pF, R3 0.5 kohm,
    C3 0.2 pF, an oscillator of gain x 460 MHz/V, N = 32; the filter stepped `sub` times a
    cycle."""
    icp, r1, c1, c2, r3, c3 = 240e-6, 11e3, 54e-12, 0.6e-12, 500.0, 0.2e-12
    kvco, f_out = gain * 460e6, 16e9
    h = T_REF / sub
    err, v1, v2, v3 = step, 0.0, 0.0, 0.0
    record = []
    for _ in range(cycles):
        record.append(err)
        v2 += icp * err / c2
        slip = 0.0
        for _ in range(sub):
            i1, i3 = (v2 - v1) / r1, (v2 - v3) / r3
            v1 += h * i1 / c1
            v2 -= h * (i1 + i3) / c2
            v3 += h * i3 / c3
            slip += h * kvco * v3 / f_out
        err -= slip
    return np.array(record)


# ---- lock_hold_ppm

def test_lock_hold_known_answer_and_sign():
    edges = steady(100, T_REF * (1 + 20e-6))          # 20 ppm slow
    assert measure.lock_hold_ppm(edges, F_REF) == pytest.approx(20.0, abs=0.01)
    edges = steady(100, T_REF / (1 + 40e-6))          # 40 ppm fast
    assert measure.lock_hold_ppm(edges, F_REF) == pytest.approx(40.0, abs=0.01)


def window_edges(bad_at, bad_ppm, n=100):
    """Edges in lock except for one period, `bad_at` periods before the last edge, that is off
    by bad_ppm x 20 (a 20-cycle window holding it reads bad_ppm)."""
    periods = np.full(n - 1, T_REF)
    periods[-bad_at] *= 1 + 20 * bad_ppm * 1e-6
    return np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("order", ["early_bad", "late_bad"])
def test_lock_hold_picks_the_worst_window_both_orders(order):
    # one window of 30 ppm and one of 10 ppm inside the last 60 cycles, in either order
    periods = np.full(99, T_REF)
    first, second = (30, 10) if order == "early_bad" else (10, 30)
    periods[-55] *= 1 - 20 * first * 1e-6
    periods[-5] *= 1 - 20 * second * 1e-6
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.lock_hold_ppm(edges, F_REF) == pytest.approx(30.0, rel=1e-3)


def test_lock_hold_sees_a_window_the_last_one_misses():
    # the last 20 cycles are quiet, a window 50 cycles back is not: lock_error_ppm passes it
    edges = window_edges(50, 25.0)
    assert abs(measure.lock_error_ppm(edges, F_REF)) < 0.01
    assert measure.lock_hold_ppm(edges, F_REF) == pytest.approx(25.0, rel=1e-3)
    # 70 cycles back lies outside the last 60
    assert measure.lock_hold_ppm(window_edges(70, 25.0), F_REF) < 0.01


def test_lock_hold_bad_inputs():
    with pytest.raises(MeasureError):
        measure.lock_hold_ppm(steady(60), F_REF)                 # 59 cycles, 60 needed
    with pytest.raises(MeasureError):
        measure.lock_hold_ppm([], F_REF)
    with pytest.raises(MeasureError):
        measure.lock_hold_ppm(steady(100)[::-1], F_REF)          # time runs backwards
    bad = steady(100)
    bad[50] = math.nan
    with pytest.raises(MeasureError):
        measure.lock_hold_ppm(bad, F_REF)
    with pytest.raises(MeasureError):
        measure.lock_hold_ppm(steady(100), 0.0)
    with pytest.raises(MeasureError):
        measure.lock_hold_ppm(steady(100), F_REF, cycles=70, last=60)


# ---- slips and correction

def test_slips_none_in_a_settling_loop():
    ref = steady(50, start=1e-9)
    fb = ref + 120e-12 * np.exp(-np.arange(50) / 8.0)
    assert measure.slips(ref, fb) == 0
    errors = measure.paired_errors(ref, fb)
    assert errors[0] == pytest.approx(120e-12)
    assert measure.corrected(errors)


@pytest.mark.parametrize("sign", ["lost", "gained"])
def test_a_full_slip_fails(sign):
    # the feedback loses (or gains) one cycle after edge 20, then sits 120 ps late again; the
    # nearest-edge error reads 120 ps at every edge but the extra one
    ref = steady(60, start=1e-9)
    if sign == "lost":
        fb = np.concatenate([ref[:20], ref[21:41]]) + 120e-12
    else:
        fb = np.concatenate([ref[:20] + 120e-12, [ref[19] + 1.1e-9], ref[20:40] + 120e-12])
    assert np.allclose(np.abs(measure.phase_errors(ref, fb))[:20], 120e-12)
    assert measure.slips(ref, fb) == 1
    errors = measure.paired_errors(ref, fb)
    assert not measure.corrected(errors[15:], cycles=10)


def test_two_slips_count_two():
    ref = steady(80, start=1e-9)
    fb = ref[:60] + 120e-12 + np.where(np.arange(60) >= 20, T_REF, 0) \
        + np.where(np.arange(60) >= 40, T_REF, 0)
    assert measure.slips(ref, fb) == 2


def test_slips_pair_from_the_nearest_reference_edge():
    # the feedback starts two periods after the first reference edge, 150 ps behind its own
    ref = steady(40, start=1e-9)
    fb = ref[2:30] - 150e-12
    errors = measure.paired_errors(ref, fb)
    assert np.allclose(errors, -150e-12)
    assert measure.slips(ref, fb) == 0


def test_a_constant_error_is_not_corrected():
    assert not measure.corrected(np.full(12, 120e-12))
    assert not measure.corrected(np.full(12, -120e-12))


def test_correction_needs_the_same_sign_and_a_tenth_less():
    start = 120e-12
    assert measure.corrected([start] + [0.0] * 9 + [0.9 * start])
    assert not measure.corrected([start] + [0.0] * 9 + [0.91 * start])
    assert not measure.corrected([start] + [0.0] * 9 + [-0.5 * start])     # overshot
    assert measure.corrected([-start] + [0.0] * 9 + [-0.5 * start])
    assert not measure.corrected([-start] + [0.0] * 9 + [0.5 * start])
    # only the error after `cycles` counts
    assert measure.corrected([start, 2 * start, 0.5 * start], cycles=2)
    assert not measure.corrected([start, 0.5 * start, 2 * start], cycles=2)


def test_correction_bad_inputs():
    with pytest.raises(MeasureError):
        measure.corrected(np.full(10, 1e-10))          # ten errors, eleven needed
    with pytest.raises(MeasureError):
        measure.corrected([0.0] * 11)
    with pytest.raises(MeasureError):
        measure.corrected([1e-10] * 5 + [math.nan] * 6)
    with pytest.raises(MeasureError):
        measure.paired_errors([1e-9], [1.1e-9])
    with pytest.raises(MeasureError):
        measure.slips(steady(10), steady(10)[::-1])
    with pytest.raises(MeasureError):
        measure.slips(steady(10), [])


# ---- model_error_pct

def test_model_error_known_answer():
    t = steady(40)
    p_tr = np.linspace(100e-12, 0.0, 40)            # 10.256 ps less every 4 cycles
    assert measure.model_error_pct(t, p_tr, p_tr) == 0.0
    p_mo = np.linspace(100e-12, 50e-12, 40)          # half the change
    assert measure.model_error_pct(t, p_tr, p_mo) == pytest.approx(50.0, rel=1e-9)
    # the same change from another start reads 0: the start alone is not judged
    assert measure.model_error_pct(t, p_tr, p_tr + 30e-12) == pytest.approx(0.0, abs=1e-9)
    # a reversed change reads 200
    assert measure.model_error_pct(t, p_tr, p_tr[::-1]) == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("gain", [0.75, 1.25])
def test_model_error_catches_a_wrong_gain(gain):
    t = steady(60)
    p_tr = discrete_loop(1.0)
    assert measure.model_error_pct(t, p_tr, p_tr) == 0.0
    assert measure.model_error_pct(t, p_tr, discrete_loop(gain)) > 20.0
    assert measure.model_error_pct(t, p_tr, discrete_loop(1.05)) < 10.0


@pytest.mark.parametrize("order", ["early", "late"])
def test_model_error_picks_the_largest_difference_both_orders(order):
    t = steady(50)
    p_tr = np.linspace(200e-12, 0.0, 50)             # 16.33 ps less every 4 cycles
    p_mo = p_tr.copy()
    big, small = (20, 35) if order == "early" else (35, 20)
    p_mo[big:] += 8e-12                               # moves one 4-cycle change by 8 ps
    p_mo[small:] += 2e-12
    step = 200e-12 / 49 * 4
    assert measure.model_error_pct(t, p_tr, p_mo) == pytest.approx(800 / (step * 1e12), rel=1e-6)


def test_model_error_bad_inputs():
    t = steady(40)
    p = np.linspace(1e-10, 0, 40)
    with pytest.raises(MeasureError):
        measure.model_error_pct(t[:39], p[:39], p[:39])           # 39 cycles
    with pytest.raises(MeasureError):
        measure.model_error_pct(t, p, p[:39])                     # unequal
    with pytest.raises(MeasureError):
        measure.model_error_pct(t, p[:39], p)
    with pytest.raises(MeasureError):
        measure.model_error_pct(t[:39], p, p)
    with pytest.raises(MeasureError):
        measure.model_error_pct(t, np.zeros(40), p)               # nothing moves
    garbled = p.copy()
    garbled[7] = math.nan
    with pytest.raises(MeasureError):
        measure.model_error_pct(t, p, garbled)
    with pytest.raises(MeasureError):
        measure.model_error_pct(t[::-1], p, p)


# ---- settling run length

def test_settle_run_length_known_answer():
    assert measure.settle_run_length(1.0e-6) == pytest.approx(1.0e-6 + 120e-9 + 40e-9, abs=1e-15)
    assert measure.settle_run_length(0.5e-6, f_ref=250e6) == pytest.approx(0.78e-6, abs=1e-15)


def test_settle_run_length_bad_inputs():
    for bad in (math.nan, -1e-9, math.inf):
        with pytest.raises(MeasureError):
            measure.settle_run_length(bad)
    with pytest.raises(MeasureError):
        measure.settle_run_length(1e-6, f_ref=0)


# ---- settling run's parameters (benches/herz/settle.py)

def test_own_parameters_give_the_project_numbers():
    from benches.herz import settle
    params = settle.own_params()
    assert settle.frequency(params, 40, 0.600) == pytest.approx(16.036e9, rel=1e-9)
    assert settle.frequency(params, 41, 0.600) == pytest.approx(15.979e9, rel=1e-4)
    kvco = (settle.frequency(params, 40, 0.55) - settle.frequency(params, 40, 0.50)) / 0.05
    assert kvco == pytest.approx(460e6, rel=0.02)       # rises with vtune, at 460 MHz/V


def test_table_padding_keeps_the_function():
    from benches.herz import settle
    params = settle.own_params()
    slots = settle.table_slots(params)
    assert len(slots) == settle.TABLE_SLOTS
    v, x = zip(*slots)
    assert np.all(np.diff(v) > 0)
    for probe in (0.3, 0.41, 0.6, 0.77, 0.9):
        assert np.interp(probe, v, x) == pytest.approx(
            np.interp(probe, params["osc_v"], params["osc_lcv"]), rel=1e-12, abs=1e-40)
    # beyond the table the pads follow the last segment, as pwl extends it
    slope = (params["osc_lcv"][-1] - params["osc_lcv"][-2]) / 0.15
    assert x[-1] == pytest.approx(params["osc_lcv"][-1] + slope * (v[-1] - 0.9), rel=1e-9)


def test_parameter_file_bad_inputs(tmp_path):
    from benches.herz import settle
    good = ("f_ref = 500e6\nn_div = 32\nosc_lc0 = 7e-23\nosc_ldc = 1e-25 2e-25 4e-25 8e-25 "
            "16e-25 32e-25  # bank\nosc_v = 0.3 0.6 0.9\nosc_lcv = 1e-24 0 -1e-24\n"
            "div_delay = 150e-12\nc3 = 0.2e-12\n")
    path = tmp_path / "p.txt"
    path.write_text(good)
    params = settle.load_params(path)
    assert params["osc_ldc"][5] == pytest.approx(32e-25)
    assert params["div_delay"] == pytest.approx(150e-12)
    for bad in (good.replace("c3 = 0.2e-12\n", ""),                    # missing key
                good.replace("n_div = 32", "n_div = 3x2"),              # garbled number
                good.replace("osc_lcv = 1e-24 0 -1e-24", "osc_lcv = 1e-24 0"),   # unequal lists
                good.replace("osc_v = 0.3 0.6 0.9", "osc_v = 0.3 0.9 0.6"),      # not rising
                good.replace("n_div = 32", "n_div 32"),
                good.replace("c3 = 0.2e-12", "c3 = 0.2e-12 0.3e-12")):
        path.write_text(bad)
        with pytest.raises(MeasureError):
            settle.load_params(path)
    with pytest.raises(MeasureError):
        settle.load_params(tmp_path / "absent.txt")
