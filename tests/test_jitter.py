import math
from pathlib import Path

import numpy as np
import pytest

from benches.herz import fits, jitter, spurs
from benches.herz.measure import MeasureError

PERIOD = 62.5e-12
T0 = 1.0e-9


# ---- IMPULSE SENSITIVITY

def tank_crossings(isf, plan, t_end, duty_shift=0.3e-12):
    """Rising and falling zero crossings of an oscillator whose phase advances by isf(x) q at
    each kick of the plan (x the kick's phase after the last rising crossing)."""
    rises, falls = [], []
    shift, j, k = 0.0, 0, 0
    while k * PERIOD - shift <= t_end:
        t_rise = k * PERIOD - shift
        t_fall = t_rise + PERIOD / 2 + duty_shift
        while j < len(plan) and plan[j][0] < t_rise + PERIOD:
            t_kick, q = plan[j]
            step = isf(2 * math.pi * (t_kick - t_rise) / PERIOD) * q * PERIOD / (2 * math.pi)
            if t_kick < t_fall:
                t_fall -= step
            shift += step
            j += 1
        rises.append(t_rise)
        falls.append(t_fall)
        k += 1
    return np.array(rises), np.array(falls)


def test_sinusoidal_isf_recovered():
    amp, theta = 4e12, 0.7                     # rad/C: 8 mrad for a 2 fC kick
    isf = lambda x: amp * math.cos(x + theta)  # noqa: E731
    plan = jitter.kick_plan(T0, PERIOD)
    rises, falls = tank_crossings(isf, plan, plan[-1][0] + 12 * PERIOD)
    phases, sens = jitter.kick_response(rises, falls, plan)
    assert len(sens) == jitter.KICKS
    for x, h in zip(phases, sens):
        assert h == pytest.approx(isf(x), abs=0.01 * amp)
    c = jitter.fourier_fit(phases, sens)
    order = jitter.ISF_ORDER
    assert abs(c[order]) < 0.01 * amp
    assert c[order + 1] == pytest.approx(amp / 2 * np.exp(1j * theta), abs=0.01 * amp)


def test_sign_of_sensitivity_follows_the_phase_advance():
    plan = jitter.kick_plan(T0, PERIOD)
    rises, falls = tank_crossings(lambda x: 3e12, plan, plan[-1][0] + 12 * PERIOD)
    _, sens = jitter.kick_response(rises, falls, plan)
    assert np.all(sens == pytest.approx(3e12, rel=0.01))


def relaxing_crossings(isf, slow, tau, plan, t_end, duty_shift=0.3e-12):
    """Rising and falling zero crossings of an oscillator whose phase advances by isf(x) q at
    each kick of the plan and then by slow q more, relaxing with a time constant of tau
    cycles (x the kick's phase after the last rising crossing)."""
    kicks = []

    def phase(t):
        out = np.zeros_like(t)
        for t_kick, step, tail in kicks:
            after = np.maximum(t - t_kick, 0.0)
            out += np.where(t > t_kick, step + tail * (1 - np.exp(-after / (tau * PERIOD))), 0.0)
        return out

    for t_kick, q in plan:
        x = (2 * math.pi * t_kick / PERIOD + float(phase(np.array([t_kick]))[0])) % (2 * math.pi)
        kicks.append((t_kick, isf(x) * q, slow * q))

    n = np.arange(0, int(2 * t_end / PERIOD))
    t = n * PERIOD / 2
    for _ in range(8):
        t = (n * math.pi - phase(t)) * PERIOD / (2 * math.pi)
    t = t + np.where(n % 2 == 1, duty_shift, 0.0)
    return t[n % 2 == 0], t[n % 2 == 1]


def tail_plan():
    return jitter.kick_plan(T0, PERIOD, jitter.TAIL_KICK_GAP, jitter.TAIL_KICK_Q,
                            jitter.TAIL_KICKS)


def tail_run(isf, slow, tau):
    plan = tail_plan()
    t_end = plan[-1][0] + (jitter.TAIL_KICK_GAP + 1) * PERIOD
    return (*relaxing_crossings(isf, slow, tau, plan, t_end), plan)


def tail_reading(isf, slow, tau):
    rises, falls, plan = tail_run(isf, slow, tau)
    return jitter.kick_response(rises, falls, plan, jitter.TAIL_FIT_BEFORE,
                                jitter.TAIL_FIT_SKIP, jitter.TAIL_KICK_GAP)


@pytest.mark.parametrize("slow", [-0.2e12, 0.2e12])
def test_tail_kicks_are_read_once_the_phase_has_settled(slow):
    # a step of 2e12 cos(2x) - 0.35e12 rad/C and a relaxing part of +-0.2e12 (tau 2 cycles),
    # as the common emitters' kicks give: the reading holds the settled phase, its mean within
    # 2 %, where the tank's window (3 to 8 cycles) misses part of the relaxing part
    isf = lambda x: 2e12 * math.cos(2 * x) - 0.35e12  # noqa: E731
    phases, sens = tail_reading(isf, slow, 2.0)
    want = -0.35e12 + slow
    c = jitter.fourier_fit(phases, sens)
    assert c[jitter.ISF_ORDER].real == pytest.approx(want, rel=0.02)
    assert abs(c[jitter.ISF_ORDER + 2]) == pytest.approx(1e12, rel=0.01)
    for x, h in zip(phases, sens):
        assert h == pytest.approx(isf(x) + slow, abs=0.02e12)
    rises, falls, plan = tail_run(isf, slow, 2.0)
    _, short = jitter.kick_response(rises, falls, plan, skip=3, gap=8)
    assert abs(np.mean(short) - want) > 0.1 * abs(slow)


def test_tail_reading_shows_a_factor_of_two():
    isf = lambda x: 2e12 * math.cos(2 * x) - 0.35e12  # noqa: E731
    _, one = tail_reading(isf, 0.2e12, 2.0)
    _, two = tail_reading(lambda x: 2 * isf(x), 0.4e12, 2.0)
    assert np.mean(two) == pytest.approx(2 * np.mean(one), rel=0.02)
    assert np.mean(one) == pytest.approx(-0.15e12, rel=0.03)


def test_tail_reading_refuses_short_or_garbled_runs():
    isf = lambda x: -0.35e12  # noqa: E731
    rises, falls, plan = tail_run(isf, 0.1e12, 2.0)
    args = (jitter.TAIL_FIT_BEFORE, jitter.TAIL_FIT_SKIP, jitter.TAIL_KICK_GAP)
    with pytest.raises(MeasureError, match="too few crossings"):
        short = rises < plan[-1][0] + 5 * PERIOD
        jitter.kick_response(rises[short], falls[falls < plan[-1][0] + 5 * PERIOD], plan, *args)
    with pytest.raises(MeasureError, match="do not alternate"):
        jitter.kick_response(np.delete(rises, 100), falls, plan, *args)
    with pytest.raises(MeasureError, match="cannot read"):
        jitter.kick_response(rises, falls, plan, jitter.TAIL_FIT_BEFORE, 20, 20)
    with pytest.raises(MeasureError, match="too few tank crossings"):
        jitter.kick_response(rises[:10], falls[:10], plan, *args)


def test_tail_devices_take_the_tail_node_path():
    for name in ("xvco.xcore.xqt.qnpn13g2", "xvco.xcore.xpt.nsg13_lv_pmos", "xvco.xcore.xrf.r",
                 "xbias.xm3.nsg13_lv_nmos"):
        assert jitter.TAIL_PATH.search(name) and not jitter.COMMON_MODE.search(name)
    for name in ("xvco.xcore.xrv1.r", "xvco.xcore.xqd.qnpn13g2"):
        assert jitter.COMMON_MODE.search(name) and not jitter.TAIL_PATH.search(name)
    for name in ("xvco.xcore.xq1.qnpn13g2", "xvco.xcoil.r1", "xbuf.xq1.qnpn13g2"):
        assert not jitter.COMMON_MODE.search(name) and not jitter.TAIL_PATH.search(name)


def test_bias_point_deck_refers_noise_to_the_tail_node():
    deck = jitter.osc_point_deck("* circuit\n", {"a": 0.5}, 16e9, True)
    control = deck[deck.index(".control"):]
    assert f"ize 0 {jitter.TAIL_NODE} dc 0 ac 0" in deck
    gate = control.index("noise v(gmean) izt")
    swap = control.index("alter izt acmag = 0\nalter ize acmag = 1")
    assert gate < swap < control.index(f"noise v({jitter.TAIL_NODE}) ize dec")
    assert swap < control.index(f"noise v({jitter.TAIL_NODE}) ize lin")
    for name in ("ebase.raw", "eharm.raw", "zebase.txt", "zeharm.txt"):
        assert control.index(name) > swap


def test_white_noise_through_sinusoidal_isf_gives_closed_form():
    # h(x) = H cos x, white current noise W: L(f) = H^2 W / (4 (2 pi f)^2)
    amp, white = 5e12, 1e-22
    k = jitter.BIAS_POINTS
    phases = 2 * math.pi * np.arange(k) / k
    f = np.array([1e5, 1e6, 1e8])
    base = np.full((k, 3), white)
    harm = np.full((k, jitter.HARMONICS), white)
    s_phi = jitter.oscillator_phase_noise(amp * np.cos(phases), phases, np.ones(k),
                                          [1e5, 1e6, 1e8], base, harm, 16e9, f)
    assert s_phi / 2 == pytest.approx(amp ** 2 * white / (4 * (2 * math.pi * f) ** 2), rel=1e-6)


def test_tail_node_noise_near_twice_f0_goes_through_the_second_harmonic():
    # h(x) = H0 + 2 H2 cos 2x, white current W into the tail node at baseband and at n f0:
    # S_phi = (H0^2 + 2 H2^2) W / (2 pi f)^2
    h0, h2, white = -0.4e12, 1.0e12, 1e-21
    k = jitter.BIAS_POINTS
    phases = 2 * math.pi * np.arange(k) / k
    f = np.array([1e6, 1e7])
    base = np.full((k, 2), white)
    harm = np.full((k, jitter.HARMONICS), white)
    s_phi = jitter.oscillator_phase_noise(h0 + 2 * h2 * np.cos(2 * phases), phases, np.ones(k),
                                          f, base, harm, 16e9, f)
    assert s_phi == pytest.approx((h0 ** 2 + 2 * h2 ** 2) * white / (2 * math.pi * f) ** 2,
                                  rel=1e-9)
    harm[:, 1] = 0.0
    s_phi = jitter.oscillator_phase_noise(h0 + 2 * h2 * np.cos(2 * phases), phases, np.ones(k),
                                          f, base, harm, 16e9, f)
    assert s_phi == pytest.approx(h0 ** 2 * white / (2 * math.pi * f) ** 2, rel=1e-9)


def test_dc_isf_term_takes_the_baseband_noise():
    # h(x) = H0: only the baseband noise counts, S_phi = H0^2 S(f) / (2 pi f)^2
    k = jitter.BIAS_POINTS
    phases = 2 * math.pi * np.arange(k) / k
    f = np.array([1e5, 1e6])
    base = np.tile([1e-20, 1e-21], (k, 1))
    harm = np.zeros((k, jitter.HARMONICS))
    s_phi = jitter.oscillator_phase_noise(np.full(k, 2e12), phases, np.ones(k), f, base, harm,
                                          16e9, f)
    assert s_phi == pytest.approx(4e24 * np.array([1e-20, 1e-21]) / (2 * math.pi * f) ** 2)


def test_common_mode_sign_cancels_the_dc_term():
    k = jitter.BIAS_POINTS
    phases = 2 * math.pi * np.arange(k) / k
    signs = np.where(np.arange(k) < k // 2, 1.0, -1.0)
    base = np.full((k, 1), 1e-20)
    harm = np.zeros((k, jitter.HARMONICS))
    s_phi = jitter.oscillator_phase_noise(np.full(k, 2e12), phases, signs, [1e6], base, harm,
                                          16e9, np.array([1e6]))
    assert s_phi[0] < 1e-30


# ---- INTEGRALS

def test_white_phase_noise_integral():
    s = 1e-13                                   # rad^2/Hz, flat over the band
    f = np.logspace(5, 8, 301)
    want = math.sqrt(s * (1e8 - 1e5)) / (2 * math.pi * jitter.F_OUT)
    assert jitter.integrate_jitter(f, np.full_like(f, s)) == pytest.approx(want, rel=1e-9)


def test_powerlaw_integral_of_one_over_f_squared():
    f = np.logspace(5, 8, 7)
    assert jitter.powerlaw_integral(f, 1e-2 / f ** 2) == pytest.approx(1e-2 * (1e-5 - 1e-8),
                                                                        rel=1e-9)


def test_white_edge_noise_folds_into_twice_its_variance_over_the_rate():
    freq = np.logspace(5, 11, 31)
    s_v, slew, rate = 1e-18, 2e10, 500e6
    got = jitter.edge_timing_psd(freq, np.full_like(freq, s_v), slew, 0.5, rate,
                                 np.array([1e6, 1e7]))
    sigma2 = s_v * (1e11 - rate / 2) / slew ** 2
    assert got == pytest.approx(2 * sigma2 / rate + s_v / slew ** 2, rel=1e-6)


def test_reference_floor_reaches_the_output_times_n_squared_in_band():
    params = {"r1": 11e3, "c1": 54e-12, "c2": 0.5e-12, "r3": 500.0, "c3": 0.1e-12, "n_div": 32}
    _, h = jitter.loop_transfers(params, 240e-6, 400e6, np.array([1e4, 1e9]))
    assert abs(h[0]) == pytest.approx(32, rel=1e-3)
    assert abs(h[1]) < 1


def test_loop_agrees_with_the_linear_model():
    # herzlock_model tests/cases/model_params_tt.txt linear: code 41, bandwidth 8.37646 MHz,
    # peaking 0.340414 dB, Kvco 460.818 MHz/V, Icp 239.958 uA
    params = fits.read_params(Path(__file__).parent / "cases/model_params_tt.txt")
    lock = jitter.loop_point(params, 41)
    assert lock["kvco"] == pytest.approx(460.818e6, rel=1e-5)
    assert lock["icp"] == pytest.approx(239.958e-6, rel=1e-5)
    assert jitter.bandwidth_hz(params, lock["icp"], lock["kvco"]) == pytest.approx(8.37646e6,
                                                                                 rel=1e-3)
    _, h = jitter.loop_transfers(params, lock["icp"], lock["kvco"], np.logspace(5, 8, 3001))
    assert 20 * math.log10(np.max(np.abs(h)) / 32) == pytest.approx(0.340414, abs=1e-3)


# ---- .NOISE OUTPUT

def write_raw(path, names, rows, points=None):
    rows = np.asarray(rows, dtype="<f8")
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points or rows.shape[0]}",
            "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + rows.tobytes())


NAMES = ["frequency", "onoise_spectrum", "onoise_r.xlpf.xr1", "onoise_n.xcp.xm1.nsg13_lv_nmos",
         "onoise_n.xcp.xm1.nsg13_lv_nmos_idid", "onoise_n.xcp.xm1.nsg13_lv_nmos_flicker"]


def good_rows():
    r1, white, flick = 3e-9, 4e-9, np.array([12e-9, 4e-9])
    dev = np.sqrt(white ** 2 + flick ** 2)
    total = np.sqrt(r1 ** 2 + dev ** 2)
    return [[1e5, total[0], r1, dev[0], white, flick[0]],
            [1e6, total[1], r1, dev[1], white, flick[1]]]


def test_noise_devices_reads_each_device_and_its_flicker(tmp_path):
    write_raw(tmp_path / "n.raw", NAMES, good_rows())
    freq, dev = jitter.noise_devices(tmp_path / "n.raw")
    assert list(freq) == [1e5, 1e6]
    assert set(dev) == {"xlpf.xr1", "xcp.xm1.nsg13_lv_nmos"}
    white, flick = dev["xcp.xm1.nsg13_lv_nmos"]
    assert white == pytest.approx([16e-18, 16e-18])
    assert flick == pytest.approx([144e-18, 16e-18])
    assert dev["xlpf.xr1"][0] == pytest.approx([9e-18, 9e-18])


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        jitter.noise_devices(tmp_path / "none.raw")


def test_truncated_noise_output_fails(tmp_path):
    write_raw(tmp_path / "n.raw", NAMES, good_rows(), points=3)
    with pytest.raises(MeasureError, match="bytes of data"):
        jitter.noise_devices(tmp_path / "n.raw")


def test_noise_output_whose_devices_do_not_add_up_fails(tmp_path):
    rows = good_rows()
    rows[1][1] *= 2
    write_raw(tmp_path / "n.raw", NAMES, rows)
    with pytest.raises(MeasureError, match="does not add up"):
        jitter.noise_devices(tmp_path / "n.raw")


def test_noise_output_without_contributions_fails(tmp_path):
    write_raw(tmp_path / "n.raw", NAMES[:2], [r[:2] for r in good_rows()])
    with pytest.raises(MeasureError, match="no device contributions"):
        jitter.noise_devices(tmp_path / "n.raw")


def test_text_in_place_of_a_raw_file_fails(tmp_path):
    (tmp_path / "n.raw").write_text("frequency onoise_spectrum\n1e5 1e-9\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        jitter.noise_devices(tmp_path / "n.raw")


# ---- FROZEN BIAS POINTS

def test_frozen_deck_refuses_klu():
    with pytest.raises(MeasureError, match="KLU"):
        jitter.frozen_deck(".option method=trap klu\n", {"a": 0.5})


def test_nodes_driven_by_sources_are_not_frozen():
    deck = "vvcc vcc 0 1.5\nvm x y 0\nr1 a b 1k\n"
    held = jitter.held_nodes(deck)
    assert {"vcc", "y"} <= held and "x" not in held and "a" not in held


# ---- TAIL CONVERSION CHECK

F0 = 16.0e9
T_ON = 1.5e-9


def fm_crossings(dev, f_tone, t_end, duty_shift=0.2e-12):
    """Rising and falling zero crossings of a carrier at F0 whose frequency moves by
    dev sin(2 pi f_tone (t - T_ON)) from T_ON on."""
    def psi(t):
        x = np.maximum(t - T_ON, 0.0)
        return dev / f_tone * (1 - np.cos(2 * math.pi * f_tone * x))

    n = np.arange(2, int(2 * F0 * t_end))
    t = n / (2 * F0)
    for _ in range(6):
        t = (n * math.pi - psi(t)) / (2 * math.pi * F0)
    t = t + np.where(n % 2 == 1, duty_shift, 0.0)
    return t[n % 2 == 0], t[n % 2 == 1]


@pytest.mark.parametrize("sign", [1, -1])
def test_tone_deviation_of_a_known_fm_signal(sign):
    f_tone, dev = 20e6, sign * 2e5                 # modulation index 0.01 rad
    t_from = T_ON + 5e-9
    t_to = t_from + 1 / f_tone
    rise, fall = fm_crossings(dev, f_tone, t_to + 0.2e-9)
    d, sigma = jitter.tone_deviation(rise, fall, f_tone, T_ON, t_from, t_to)
    # df = dev sin(theta) = Re(-j dev exp(j theta))
    assert d == pytest.approx(-1j * dev, abs=0.01 * abs(dev))
    assert sigma < 0.001 * abs(dev)
    lower, upper = spurs.fm_sidebands([d], f_tone, 1.0, [1])[1]
    want = 20 * math.log10(0.01 / 2)
    assert lower == pytest.approx(want, abs=0.1)
    assert upper == pytest.approx(want, abs=0.1)
    assert (1j * d).real * sign > 0


def test_tone_deviation_without_a_tone_is_small():
    f_tone = 20e6
    t_from = T_ON + 5e-9
    rise, fall = fm_crossings(0.0, f_tone, t_from + 1 / f_tone + 0.2e-9)
    d, _ = jitter.tone_deviation(rise, fall, f_tone, T_ON, t_from, t_from + 1 / f_tone)
    assert abs(d) < 1.0


def test_tone_deviation_refuses_garbled_crossings():
    f_tone = 20e6
    t_from = T_ON + 5e-9
    t_to = t_from + 1 / f_tone
    rise, fall = fm_crossings(1e5, f_tone, t_to + 0.2e-9)
    with pytest.raises(MeasureError, match="not finite"):
        bad = rise.copy()
        bad[100] = np.nan
        jitter.tone_deviation(bad, fall, f_tone, T_ON, t_from, t_to)
    with pytest.raises(MeasureError, match="where 40 are needed"):
        jitter.tone_deviation(rise[:3], fall[:3], f_tone, T_ON, rise[0], rise[0] + 1 / f_tone)
    with pytest.raises(MeasureError, match="do not alternate"):
        jitter.tone_deviation(np.delete(rise, 300), fall, f_tone, T_ON, t_from, t_to)
    with pytest.raises(MeasureError, match="window's ends"):
        jitter.tone_deviation(rise, fall, f_tone, T_ON, t_from, t_to + 10e-9)
    with pytest.raises(MeasureError, match="shorter"):
        jitter.tone_deviation(rise, fall, f_tone, T_ON, t_from, t_from + 0.5 / f_tone)


def test_tone_prediction_goes_through_the_tail_node():
    k = jitter.BIAS_POINTS
    phases = 2 * math.pi * np.arange(k) / k
    flat = np.array([0, 0, 0, 0, 2e12, 0, 0, 0, 0], dtype=complex)
    cycle = {"isf": {"coef": np.zeros(9, dtype=complex)}, "isf_tail": {"coef": flat}}
    where = {"phases": phases, "signs": np.ones(k), "transfer": np.zeros(k),
             "transfer_tail": -np.ones(k, dtype=complex)}
    pred = jitter.tone_prediction(cycle, where, 4e-6)
    # 2e12 rad/C at the tail node; the tone draws 4 uA out of it: a phase retard, so
    # df = -2e12 * 4e-6 sin(theta) / (2 pi) = Re(j 2e12 4e-6 / (2 pi) exp(j theta))
    want = 1j * 2e12 * 4e-6 / (2 * math.pi)
    assert pred["estimate"] == pytest.approx(want, rel=1e-9)
    assert pred["linear"] == pytest.approx(want, rel=1e-9)
    assert abs(pred["split"]) < 1e-9 * abs(want)
    # half the tone reaching the node halves the deviation
    pred = jitter.tone_prediction(cycle, dict(where, transfer_tail=-0.5 * np.ones(k)), 4e-6)
    assert pred["estimate"] == pytest.approx(want / 2, rel=1e-9)


def test_tone_prediction_follows_the_tail_sensitivity_over_the_cycle():
    # a sensitivity of 2e12 cos(2x) alone moves no frequency at baseband, whatever its size
    k = jitter.BIAS_POINTS
    phases = 2 * math.pi * np.arange(k) / k
    coef = np.zeros(9, dtype=complex)
    coef[4 + 2] = coef[4 - 2] = 1e12
    cycle = {"isf": {"coef": np.zeros(9, dtype=complex)}, "isf_tail": {"coef": coef}}
    where = {"phases": phases, "signs": np.ones(k), "transfer": np.zeros(k),
             "transfer_tail": -np.ones(k, dtype=complex)}
    assert abs(jitter.tone_prediction(cycle, where, 4e-6)["estimate"]) < 1e-3


def test_tone_prediction_keeps_the_split_with_the_common_mode_sign():
    k = jitter.BIAS_POINTS
    phases = 2 * math.pi * np.arange(k) / k
    cycle = {"isf": {"coef": np.array([0, 0, 0, 0, 2e12, 0, 0, 0, 0], dtype=complex)},
             "isf_tail": {"coef": np.zeros(9, dtype=complex)}}
    half = np.where(np.arange(k) < k // 2, 1.0, -1.0)
    where = {"phases": phases, "signs": np.ones(k), "transfer": -0.5 * np.ones(k),
             "transfer_tail": -np.ones(k, dtype=complex)}
    pred = jitter.tone_prediction(cycle, where, 4e-6)
    # constant sensitivity 2e12 rad/C, 0.5 of the tone in the tank: 2e12 * 2e-6 / (2 pi) Hz
    want = 2e12 * 2e-6 / (2 * math.pi)
    assert pred["split"] == pytest.approx(-1j * want, rel=1e-9)
    pred = jitter.tone_prediction(cycle, dict(where, signs=half), 4e-6)
    assert abs(pred["split"]) < 1e-9 * want
