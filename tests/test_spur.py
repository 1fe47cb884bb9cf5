import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.herz import spurs  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

F0 = 125e6
KVCO = 460e6


def bessel_j(n: int, x: float) -> float:
    """J_n(x) from its integral, exact to rounding on 256 points (the integrand is periodic)."""
    tau = np.arange(256) * 2 * math.pi / 256
    return float(np.mean(np.cos(n * tau - x * np.sin(tau))))


def waveform(parts, t_end=40e-9, seed=1):
    """vtune on uneven time points, as ngspice writes it: a slow drift plus the given cosines
    (amplitude V, frequency Hz, phase rad)."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(2e-12, 12e-12, size=int(t_end / 6e-12)))
    t = t[t < t_end]
    v = 0.45 + 1e5 * (t - 20e-9) + 1e13 * (t - 20e-9) ** 2
    for amp, f, ph in parts:
        v = v + amp * np.cos(2 * math.pi * f * t + ph)
    return t, v


def sidebands(parts, orders, t_from=8e-9, periods=2):
    t, v = waveform(parts)
    amps = spurs.ripple(t, v, F0, t_from, periods, 24)
    return amps, spurs.fm_sidebands(amps, F0, KVCO, orders)


# ---- KNOWN ANSWERS

def test_sinusoid_at_the_reference_gives_the_narrowband_sideband():
    amp = 10e-3
    amps, sides = sidebands([(amp, 500e6, 0.7)], [4])
    assert abs(amps[3]) == pytest.approx(amp, rel=2e-3)
    beta = KVCO * amp / 500e6
    exact = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
    for dbc in sides[4]:
        assert dbc == pytest.approx(exact, abs=0.02)
        assert dbc == pytest.approx(spurs.narrowband_dbc(KVCO, amp, 500e6), abs=0.02)
    assert spurs.narrowband_dbc(KVCO, amp, 500e6) == pytest.approx(-46.745, abs=0.01)


def test_sideband_scales_with_the_ripple_frequency():
    # the same amplitude at 250 MHz modulates twice as deep: 6 dB above the 500 MHz case
    amp = 10e-3
    _, low = sidebands([(amp, 250e6, 0.0)], [2, 4])
    _, high = sidebands([(amp, 500e6, 0.0)], [2, 4])
    assert low[2][0] - high[4][0] == pytest.approx(20 * math.log10(2), abs=0.03)
    assert low[4][0] < -80 and high[2][0] < -90   # J2 alone at 500 MHz


def test_twice_the_ripple_is_six_db_more():
    _, one = sidebands([(5e-3, 500e6, 1.0)], [4])
    _, two = sidebands([(10e-3, 500e6, 1.0)], [4])
    assert two[4][1] - one[4][1] == pytest.approx(6.02, abs=0.02)


def test_two_harmonics_match_the_bessel_expansion_on_each_side():
    # exp(j (b1 sin x + b2 sin(2 x + th))) = sum_m sum_n J_m(b1) J_n(b2) exp(j (m + 2 n) x + j n th)
    a1, a2, th = 0.2, 0.25, 0.9
    b1, b2 = KVCO * a1 / F0, KVCO * a2 / (2 * F0)
    _, sides = sidebands([(a1, F0, 0.0), (a2, 2 * F0, th)], [1])

    def line(k):
        return abs(sum(bessel_j(k - 2 * n, b1) * bessel_j(n, b2) * np.exp(1j * n * th)
                       for n in range(-12, 13)))

    carrier = line(0)
    assert sides[1][0] == pytest.approx(20 * math.log10(line(-1) / carrier), abs=0.05)
    assert sides[1][1] == pytest.approx(20 * math.log10(line(1) / carrier), abs=0.05)
    assert abs(sides[1][0] - sides[1][1]) > 1.0


def test_frequency_ripple_at_unit_gain_reads_as_vtune_ripple_at_its_gain():
    # the spur bench reads the oscillator's frequency (Hz) with a gain of 1 Hz/Hz
    parts = [(2e-3, F0, 0.3), (1e-3, 2 * F0, 1.1), (0.5e-3, 500e6, 2.0)]
    t, v = waveform(parts)
    amps = spurs.ripple(t, v, F0, 8e-9, 2, 24)
    amps_hz = spurs.ripple(t, KVCO * v, F0, 8e-9, 2, 24)
    in_volts = spurs.fm_sidebands(amps, F0, KVCO, [1, 2, 4])
    in_hertz = spurs.fm_sidebands(amps_hz, F0, 1.0, [1, 2, 4])
    for k in (1, 2, 4):
        assert in_hertz[k] == pytest.approx(in_volts[k], abs=1e-6)
    # 2 mV at 125 MHz on 460 MHz/V
    assert in_hertz[1][0] == pytest.approx(spurs.narrowband_dbc(KVCO, 2e-3, F0), abs=0.3)


# ---- WORST OF THE TWO SIDES, BOTH ORDERS

def test_worst_side_either_order():
    assert spurs.worst_side(-62.0, -55.0) == ("upper", -55.0)
    assert spurs.worst_side(-55.0, -62.0) == ("lower", -55.0)


def test_ripple_of_opposite_sign_swaps_the_sides_and_keeps_the_worst():
    # exp(-j phase) is the conjugate: its spectrum is the mirror about the carrier
    parts = [(0.2, F0, 0.4), (0.25, 2 * F0, 1.3)]
    mirror = [(a, f, p + math.pi) for a, f, p in parts]
    _, sides = sidebands(parts, [1])
    _, flipped = sidebands(mirror, [1])
    lower, upper = sides[1]
    assert abs(lower - upper) > 1.0
    assert flipped[1][0] == pytest.approx(upper, abs=0.02)
    assert flipped[1][1] == pytest.approx(lower, abs=0.02)
    side, worst = spurs.worst_side(*sides[1])
    side_f, worst_f = spurs.worst_side(*flipped[1])
    assert worst == pytest.approx(worst_f, abs=0.02) and side != side_f


def test_lock_point_on_the_tank_line():
    # L C falls by 1 % over 50 mV: f meets 16 GHz where L C = 1 / (2 pi 16 GHz)^2
    lc_t = 1 / (2 * math.pi * 16e9) ** 2

    def f(v):
        return 1 / (2 * math.pi * math.sqrt(lc_t * (1 - 0.2 * (v - 0.37))))

    v, k = spurs.lock_point(0.35, f(0.35), 0.40, f(0.40), 16e9, 0.05)
    assert v == pytest.approx(0.37, abs=1e-9)
    assert k == pytest.approx(16e9 * 0.1, rel=1e-9)      # df/dv = f / 2 x 0.2 / V
    # within 0.5 % of the chord on frequency (L C, not f, is linear)
    assert k == pytest.approx((f(0.40) - f(0.35)) / 0.05, rel=5e-3)


# ---- MISSING OR GARBLED INPUT

def test_garbled_waveforms_fail():
    t, v = waveform([(1e-3, 500e6, 0.0)])
    with pytest.raises(MeasureError):
        spurs.ripple(t[:-1], v, F0, 8e-9, 2, 24)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        spurs.ripple(t, bad, F0, 8e-9, 2, 24)
    with pytest.raises(MeasureError):
        spurs.ripple(t[::-1], v, F0, 8e-9, 2, 24)
    with pytest.raises(MeasureError):
        spurs.ripple([], [], F0, 8e-9, 2, 24)
    with pytest.raises(MeasureError):
        spurs.ripple(t, v, F0, 30e-9, 2, 24)          # window runs past the end
    with pytest.raises(MeasureError):
        spurs.ripple(t[::40], v[::40], F0, 8e-9, 2, 24)   # too few points for 3 GHz


def test_bad_gain_or_amplitudes_fail():
    amps = np.array([1e-3, 0, 0, 2e-3])
    for kvco in (0.0, -460e6, float("nan")):
        with pytest.raises(MeasureError):
            spurs.fm_sidebands(amps, F0, kvco, [4])
    with pytest.raises(MeasureError):
        spurs.fm_sidebands([], F0, KVCO, [4])
    with pytest.raises(MeasureError):
        spurs.fm_sidebands([1e-3, float("inf")], F0, KVCO, [1])
    with pytest.raises(MeasureError):
        spurs.fm_sidebands(amps, F0, KVCO, [0])
    with pytest.raises(MeasureError):
        spurs.worst_side(float("nan"), -60.0)
    with pytest.raises(MeasureError):
        spurs.worst_side(-60.0, None)


def test_lock_point_fails_without_a_rising_gain_or_out_of_reach():
    with pytest.raises(MeasureError):
        spurs.lock_point(0.35, 16.05e9, 0.40, 15.95e9, 16e9, 0.05)   # gain negative
    with pytest.raises(MeasureError):
        spurs.lock_point(0.40, 15.95e9, 0.35, 16.05e9, 16e9, 0.05)   # vtune not rising
    with pytest.raises(MeasureError):
        spurs.lock_point(0.35, 15.5e9, 0.40, 15.6e9, 16e9, 0.05)     # 16 GHz 1 V away
    with pytest.raises(MeasureError):
        spurs.lock_point(0.35, float("nan"), 0.40, 16.05e9, 16e9, 0.05)
