import math

import numpy as np
import pytest

from benches.herz import fits
from benches.herz.fits import ParamError
from benches.herz.measure import MeasureError

# BANK: a 0.4 nH coil, 245 fF fixed, binary steps of 1.9 fF (code 0 near 16.1 GHz)
L_TANK = 0.4e-9
LC0 = L_TANK * 245e-15
LDC = [L_TANK * 1.9e-15 * (1 << k) * (1 + 0.01 * k) for k in range(6)]


def f_of(x):
    return 1 / (2 * math.pi * math.sqrt(x))


def bank_f(code, lc0=LC0, ldc=LDC):
    return f_of(lc0 + sum(d for k, d in enumerate(ldc) if code >> k & 1))


def typical_params(**changes):
    params = {"f_ref": 500e6, "n_div": 32, "osc_lc0": LC0, "osc_ldc": list(LDC),
              "osc_v": [0.3, 0.45, 0.6, 0.75, 0.9],
              "osc_lcv": [3e-26, 1.5e-26, 0.0, -1.4e-26, -2.7e-26],
              "div_delay": 410e-12, "cnt_delay": 644e-12, "pfd_reset": 180e-12, "pfd_skew": 11e-12,
              "cp_v": [0.3, 0.6, 0.9], "cp_iup": [240e-6, 244e-6, 244.3e-6],
              "cp_idn": [240.2e-6, 244.1e-6, 244.5e-6], "cp_code": 3, "r1": 11e3, "c1": 54e-12,
              "c2": 0.52e-12, "r3": 480.0, "c3": 0.09e-12, "vmid": 0.6, "r_hold": 1.1e3,
              "pump_gain_up": 0.72, "pump_gain_dn": 0.84, "pump_switch_c": 44e-15,
              "dump_c": 1.9e-12, "dump_g": 127e-6, "amp_max_v": 1.05, "amp_sat_v": 0.8,
              "amp_trip_v": 0.5, "tail_units_fixed": 12, "tail_units_lsb": 3, "tail_tau_s": 1.1e-9,
              "osc_df_tail_hz": -1.1e6, "osc_tail_fit": 6}
    params.update(changes)
    return params


# ---- TANK EQUATION

def test_tank_fit_recovers_known_bank():
    freqs = {c: bank_f(c) for c in fits.FIT_CODES}
    lc0, ldc = fits.fit_tank(freqs)
    assert lc0 == pytest.approx(LC0, rel=1e-4)
    for got, want in zip(ldc, LDC):
        assert got == pytest.approx(want, rel=1e-4)   # a swapped bit or a factor of 2 would miss


def test_tank_fit_held_back_exact_and_off_by_10_mhz():
    lc0, ldc = fits.fit_tank({c: bank_f(c) for c in fits.FIT_CODES})
    held = {c: bank_f(c) for c in (63, 42, 21)}
    errors = fits.held_back_errors(lc0, ldc, held)
    assert max(abs(e) for e in errors.values()) < 1e3
    held[42] -= 10e6   # the simulated code 42 runs 10 MHz low: the fit reads 10 MHz high there
    errors = fits.held_back_errors(lc0, ldc, held)
    code, err = fits.worst_error(errors)
    assert code == 42 and err == pytest.approx(10e6, rel=1e-3)
    assert abs(err) / 1e6 > fits.FIT_TOL_MHZ


def test_worst_error_both_orders():
    assert fits.worst_error({21: 1e6, 42: -7e6, 63: 3e6}) == (42, -7e6)
    assert fits.worst_error({63: 3e6, 42: -7e6, 21: 1e6}) == (42, -7e6)
    assert fits.worst_error({21: -7e6, 42: 1e6}) == (21, -7e6)


def test_tank_fit_needs_every_bit():
    freqs = {c: bank_f(c) for c in (0, 1, 2, 4, 8, 16, 48)}   # bit 5 never alone, bit 4 tied to it
    freqs.pop(16)
    with pytest.raises(MeasureError):
        fits.fit_tank(freqs)


def test_held_back_codes():
    assert fits.held_back_codes(None) == [63, 42, 21]
    assert fits.held_back_codes(37) == [37, 63, 42]
    assert fits.held_back_codes(32) == [63, 42, 21]   # a fit code is not held back


# ---- VARACTOR TABLE AND GAIN

def curve(v):
    """A known tuning curve at code 37: 16.0 GHz at 0.62 V, 380 MHz/V there, bending."""
    return 16.0e9 + 380e6 * (v - 0.62) + 150e6 * (v - 0.62) ** 2 - 400e6 * (v - 0.62) ** 3


def gain_curve(v):
    return 380e6 + 300e6 * (v - 0.62) - 1200e6 * (v - 0.62) ** 2


def fitted_curve(vmid=0.6, code=37):
    """Parameters as fit_all builds them from runs on curve(): the bank fitted to put code at
    curve(vmid), the coarse table, then 25 mV either side of the lock point."""
    ldc = list(LDC)
    lc0 = fits.lc_of(curve(vmid)) - sum(d for k, d in enumerate(ldc) if code >> k & 1)
    points = sorted(set(fits.VAR_POINTS) | {vmid})
    freqs = {v: curve(v) for v in points}
    params = typical_params(osc_lc0=lc0, osc_ldc=ldc, vmid=vmid)
    params["osc_v"], params["osc_lcv"] = fits.varactor_table(freqs, (), vmid)
    fine = [v for v in fits.kvco_points(fits.lock_vtune(params, code), vmid) if v not in freqs]
    freqs.update({v: curve(v) for v in fine})
    params["osc_v"], params["osc_lcv"] = fits.varactor_table(freqs, fine, vmid)
    return params, fine


def test_kvco_from_25_mv_steps_on_known_curve():
    params, fine = fitted_curve()
    assert len(fine) == 2 and fine[1] - fine[0] == pytest.approx(0.05)
    v_lock = fits.lock_vtune(params, 37)
    assert v_lock == pytest.approx(0.62, abs=1e-3)
    assert fits.model_gain(params, 37, v_lock) == pytest.approx(gain_curve(0.62), rel=0.01)


def test_kvco_from_coarse_table_alone_misses():
    params, _ = fitted_curve()
    coarse = dict(params)
    coarse["osc_v"], coarse["osc_lcv"] = fits.varactor_table(
        {v: curve(v) for v in sorted(set(fits.VAR_POINTS) | {0.6})}, (), 0.6)
    v_lock = fits.lock_vtune(coarse, 37)
    gain = fits.model_gain(coarse, 37, v_lock)
    assert abs(gain / gain_curve(0.62) - 1) > 0.02   # the 25 mV points are what the fit adds


def test_varactor_table_is_zero_at_vmid_and_rises():
    params, _ = fitted_curve()
    v, lcv = params["osc_v"], params["osc_lcv"]
    assert all(b > a for a, b in zip(v, v[1:]))
    assert lcv[v.index(0.6)] == 0.0
    assert lcv[0] > 0 > lcv[-1]   # capacitance falls as vtune rises (Kvco > 0)
    assert fits.model_frequency(params, 37, 0.6) == pytest.approx(curve(0.6), rel=1e-9)
    assert fits.model_frequency(params, 37, 0.3) == pytest.approx(curve(0.3), rel=1e-9)


def test_merge_keeps_vmid_and_replaces_close_points():
    v, x = fits.merge_table({0.3: 1.0, 0.6: 0.0, 0.75: -1.0}, {0.748: -0.9, 0.603: 0.1}, 0.6)
    assert v == [0.3, 0.6, 0.748] and x == [1.0, 0.0, -0.9]


def test_lock_vtune_outside_window_fails():
    params, _ = fitted_curve()
    with pytest.raises(MeasureError):
        fits.lock_vtune(params, 37, f=17e9)


def test_kvco_points_stay_in_window():
    assert fits.kvco_points(0.62, 0.6) == [0.595, 0.645]
    assert fits.kvco_points(0.603, 0.6) == [0.575, 0.625]   # centred on vmid
    assert fits.kvco_points(0.89, 0.6) == [0.85, 0.9]


def test_relative_lc_needs_vmid():
    with pytest.raises(MeasureError):
        fits.relative_lc({0.3: 16e9, 0.9: 16.2e9}, 0.6)


# ---- FILTER

def filter_voltages(freq, r1, c1, c2, r3, c3):
    """Node voltages of R1 + C1 and C2 at the input, R3 to C3, for 1 A into the input."""
    s = 2j * math.pi * np.asarray(freq)
    y1 = 1 / (r1 + 1 / (s * c1))
    y3 = 1 / (r3 + 1 / (s * c3))
    vin = 1 / (s * c2 + y1 + y3)
    vn1 = vin * y1 / (s * c1)
    vout = vin * y3 / (s * c3)
    return vin, vn1, vout


def test_filter_fit_on_known_admittance():
    want = {"r1": 11.0e3, "c1": 54e-12, "c2": 0.52e-12, "r3": 480.0, "c3": 0.09e-12}
    freq = np.logspace(4, math.log10(3e9), 23)
    got = fits.fit_filter_admittance(freq, *filter_voltages(freq, **want))
    for key, val in want.items():
        assert got[key] == pytest.approx(val, rel=1e-6), key


def test_filter_fit_tells_c2_from_c3():
    want = {"r1": 11.0e3, "c1": 54e-12, "c2": 0.09e-12, "r3": 480.0, "c3": 0.52e-12}
    freq = np.logspace(4, math.log10(3e9), 23)
    got = fits.fit_filter_admittance(freq, *filter_voltages(freq, **want))
    assert got["c2"] == pytest.approx(0.09e-12, rel=1e-6)
    assert got["c3"] == pytest.approx(0.52e-12, rel=1e-6)


def test_filter_fit_bad_input():
    freq = np.logspace(4, 9, 6)
    vin, vn1, vout = filter_voltages(freq, 11e3, 54e-12, 0.5e-12, 480.0, 0.1e-12)
    with pytest.raises(MeasureError):
        fits.fit_filter_admittance(freq[:-1], vin, vn1, vout)
    with pytest.raises(MeasureError):
        fits.fit_filter_admittance(np.logspace(4, 6, 6), vin, vn1, vout)   # R3's band not reached


# ---- DETECTOR AND DIVIDER

def steady_run(up=0.72, dn=0.84, zero=12e-12, icp=244e-6, kick=-30e-15):
    """A detector run as fit_detector returns it: each group's first cycle carries a charge
    left by the last phase (kick), the steady ones the pump's line of each side."""
    phases = [0.0] + [g + 2.5e-12 * (k % fits.STEADY) for g in fits.GROUPS
                      for k in range(fits.STEADY)]
    charges = [icp * (up if p > zero else dn) * (p - zero) for p in phases]
    for k in range(1, len(phases), fits.STEADY):
        charges[k] += kick
    return phases, charges


def steady(phases, charges):
    return fits.steady_cycles(phases), fits.steady_cycles(charges)


def test_pump_line_known_answer():
    p, q = steady(*steady_run())
    zero, up, dn = fits.pump_line(p, q, 244e-6, 244e-6)
    assert zero == pytest.approx(12e-12, abs=0.05e-12)
    assert up == pytest.approx(0.72, abs=0.005) and dn == pytest.approx(0.84, abs=0.005)
    # each side is read against its own source, and the sides are not swapped
    assert fits.pump_line(p, q, 2 * 244e-6, 244e-6)[1:] == pytest.approx((0.36, 0.84), abs=0.005)
    assert fits.pump_line(p[::-1], q[::-1], 244e-6, 244e-6) == pytest.approx((zero, up, dn),
                                                                             abs=1e-15)
    p2, q2 = steady(*steady_run(up=0.84, dn=0.72, zero=-8e-12))
    assert fits.pump_line(p2, q2, 244e-6, 244e-6) == pytest.approx((-8e-12, 0.84, 0.72),
                                                                   abs=0.005)


def test_pump_line_leaves_out_each_groups_first_cycle():
    phases, charges = steady_run(kick=-40e-15)
    assert len(fits.steady_cycles(phases)) == len(fits.GROUPS) * (fits.STEADY - 1)
    zero, up, dn = fits.pump_line(*steady(phases, charges), 244e-6, 244e-6)
    assert zero == pytest.approx(12e-12, abs=0.05e-12)
    assert up == pytest.approx(0.72, abs=0.005) and dn == pytest.approx(0.84, abs=0.005)


def test_pump_line_fails_on_a_bad_run():
    p, q = steady(*steady_run())
    with pytest.raises(MeasureError, match="does not change sign"):
        fits.pump_line(p, [abs(x) + 1e-15 for x in q], 244e-6, 244e-6)
    with pytest.raises(MeasureError, match="up side"):
        fits.pump_line(p[4:], q[4:], 244e-6, 244e-6)   # the up side's groups cut
    with pytest.raises(MeasureError, match="outside 0.3 to 1.2"):
        fits.pump_line(p, [x * 2 for x in q], 244e-6, 244e-6)
    with pytest.raises(MeasureError, match="cycles where the run sent"):
        fits.steady_cycles(steady_run()[0][:-1])


def dump_run(up=0.82, dn=0.99, zero=12e-12, switch_c=54e-15, icp=208e-6, bend=0.0):
    """A detector run's cycles after the first, with their groups: each charge loses switch_c
    times the dump node's offset, which each group's first cycle finds where the group before
    left it; bend curves the line across phases (C/s^2)."""
    phases = steady_run(up=up, dn=dn, zero=zero, icp=icp)[0][1:]
    p = np.asarray(phases)
    groups = np.arange(len(p)) // fits.STEADY
    settled = 0.55 * np.where(p > zero, up, dn) * (p - zero) / 100e-12 * 0.1
    v = settled + np.where(np.arange(len(p)) % fits.STEADY == 0,
                           0.03 * np.cos(groups), 0.004 * np.sin(np.arange(len(p))))
    q = icp * np.where(p > zero, up, dn) * (p - zero) + bend * (p - zero) ** 2 - switch_c * v
    return p, q, v, groups


def test_switch_line_known_answer():
    p, q, v, g = dump_run()
    zero, up, dn, c = fits.switch_line(p, q, v, g, 208e-6, 208e-6)
    assert zero == pytest.approx(12e-12, abs=0.05e-12)
    assert (up, dn) == pytest.approx((0.82, 0.99), abs=0.002)
    assert c == pytest.approx(54e-15, abs=0.3e-15)
    # the sides keep their own sources, and the offsets their sign
    assert fits.switch_line(p, q, v, g, 2 * 208e-6, 208e-6)[1:3] == pytest.approx((0.41, 0.99),
                                                                                  abs=0.002)
    assert fits.switch_line(*dump_run(switch_c=108e-15), 208e-6, 208e-6)[3] == pytest.approx(
        108e-15, abs=0.3e-15)
    assert fits.switch_line(*dump_run(switch_c=0.0), 208e-6, 208e-6)[3] == pytest.approx(
        0.0, abs=0.3e-15)
    # a line curved across phases does not move the switch charge, read within the groups
    assert fits.switch_line(*dump_run(bend=2e5), 208e-6, 208e-6)[3] == pytest.approx(
        54e-15, abs=1e-15)


def test_switch_line_refuses_a_bad_run():
    p, q, v, g = dump_run()
    with pytest.raises(MeasureError, match="outside 0 to 500"):
        fits.switch_line(p, q + 2 * 54e-15 * v, v, g, 208e-6, 208e-6)   # a charge that grows
    with pytest.raises(MeasureError, match="cannot be read"):
        fits.switch_line(p, q, np.full(len(v), 0.02), g, 208e-6, 208e-6)
    with pytest.raises(MeasureError, match="a dump offset"):
        fits.switch_line(p, q, v[:-1], g, 208e-6, 208e-6)
    with pytest.raises(MeasureError, match="not finite"):
        fits.switch_line(p, q, np.where(np.arange(len(v)) == 3, np.nan, v), g, 208e-6, 208e-6)
    with pytest.raises(MeasureError, match="holds one cycle"):
        fits.switch_line(p, q, v, np.arange(len(p)), 208e-6, 208e-6)


def test_dump_node_known_answer():
    k = np.arange(20)
    q = 15e-15 * np.cos(0.7 * k) + 4e-15
    w = 60e-3 * 2e-9 * (1 + 0.5 * np.sin(1.3 * k))
    steps = (-q + 127e-6 * w) / 1.9e-12
    assert fits.dump_node(q, steps, w) == pytest.approx((1.9e-12, 127e-6), rel=1e-6)
    assert fits.dump_node(2 * q, steps, w) == pytest.approx((3.8e-12, 254e-6), rel=1e-6)
    with pytest.raises(MeasureError, match="does not follow"):
        fits.dump_node(q, -steps, w)
    with pytest.raises(MeasureError, match="four or more"):
        fits.dump_node(q[:3], steps[:3], w[:3])
    with pytest.raises(MeasureError, match="four or more"):
        fits.dump_node(q, steps[:-1], w)


def test_hop_delay_takes_latest_and_skips_a_release():
    clk = np.array([0.5e-9, 1.5e-9, 2.5e-9])
    out = np.array([1.05e-9, 1.63e-9])       # 1.05 ns: a reset's release, 550 ps after a clock
    assert fits.hop_delay(out, clk, 0.4e-9) == pytest.approx(130e-12)
    with pytest.raises(MeasureError):
        fits.hop_delay(np.array([1.05e-9]), clk, 0.4e-9)


def divider_waves(f, d1, d2, d3, d4, conv, tspc, wire, q2, cnt, vdd=1.2):
    """Known-delay waveforms of the divider level: sine tank and CML stages, square CMOS
    stages (low before their first rising edge)."""
    t = np.arange(0.0, 3e-9, 0.25e-12)

    def square(first, period):
        return np.where((t >= first) & (((t - first) % period) < period / 2), vdd, 0.0)

    t4 = d1 + d2 + d3 + d4
    ck1 = t4 + conv
    data = {"time": t, "tank": np.sin(2 * math.pi * f * t),
            "d1": np.sin(math.pi * f * (t - d1)),
            "d2": np.sin(math.pi * f / 2 * (t - d1 - d2)),
            "d3": np.sin(math.pi * f / 4 * (t - d1 - d2 - d3)),
            "d4": np.sin(math.pi * f / 8 * (t - t4)),
            "ck1": square(ck1, 16 / f), "fb": square(ck1 + tspc, 32 / f),
            "fbl": square(ck1 + tspc + wire, 32 / f),
            "q2": square(ck1 + tspc + q2, 64 / f), "cnt": square(ck1 + tspc + q2 + cnt, 128 / f)}
    return data


def test_divider_delays_known_answer():
    data = divider_waves(16e9, 17e-12, 21e-12, 25e-12, 30e-12, 190e-12, 130e-12, 1.5e-12,
                         125e-12, 105e-12)
    div, cnt, first = fits.divider_delays(data, 1.2)
    assert div == pytest.approx(17e-12 + 21e-12 + 25e-12 + 30e-12 + 190e-12 + 130e-12 + 1.5e-12,
                                abs=0.2e-12)
    assert cnt == pytest.approx(17e-12 + 21e-12 + 25e-12 + 30e-12 + 190e-12 + 130e-12 + 125e-12
                                + 105e-12, abs=0.2e-12)
    assert first == pytest.approx(17e-12, abs=0.2e-12)


def test_divider_delays_ambiguous_first_stage():
    data = divider_waves(16e9, 29e-12, 21e-12, 25e-12, 30e-12, 190e-12, 130e-12, 1.5e-12,
                         125e-12, 105e-12)
    with pytest.raises(MeasureError, match="ambiguous"):
        fits.divider_delays(data, 1.2)


# ---- PARAMETER FILE

def test_params_round_trip(tmp_path):
    params = typical_params()
    path = tmp_path / "params.txt"
    fits.write_params(path, params)
    back = fits.read_params(path)
    assert set(back) == set(fits.KEYS)
    for key in fits.KEYS:
        if key in fits.LISTS:
            assert back[key] == pytest.approx(params[key], rel=1e-9), key
        else:
            assert back[key] == pytest.approx(params[key], rel=1e-9), key
    assert isinstance(back["n_div"], int) and isinstance(back["cp_code"], int)


def test_params_several_pairs_a_line_and_comments():
    text = "\n".join(f"{k} = {' '.join(map(str, v)) if isinstance(v, list) else v}"
                     for k, v in typical_params().items() if k not in ("r1", "c1"))
    text += "\n# filter\nr1 = 11e3  c1 = 54e-12   # R1 and C1\n"
    back = fits.parse_params(text)
    assert back["r1"] == 11e3 and back["c1"] == 54e-12


def test_params_missing_key(tmp_path):
    path = tmp_path / "params.txt"
    fits.write_params(path, typical_params())
    text = "\n".join(ln for ln in path.read_text().splitlines() if not ln.startswith("r_hold"))
    path.write_text(text)
    with pytest.raises(ParamError, match="r_hold"):
        fits.read_params(path)
    params = typical_params()
    del params["c3"]
    with pytest.raises(ParamError, match="c3"):
        fits.write_params(tmp_path / "other.txt", params)


def test_params_garbled_number(tmp_path):
    path = tmp_path / "params.txt"
    fits.write_params(path, typical_params())
    path.write_text(path.read_text().replace("c1 = 5.4e-11", "c1 = 5.4e-1l"))
    with pytest.raises(ParamError, match="c1"):
        fits.read_params(path)
    path.write_text(path.read_text().replace("c1 = 5.4e-1l", "c1 = nan"))
    with pytest.raises(ParamError, match="c1"):
        fits.read_params(path)
    with pytest.raises(ParamError):
        fits.write_params(path, typical_params(r1=float("inf")))


def test_params_unequal_lists(tmp_path):
    path = tmp_path / "params.txt"
    with pytest.raises(ParamError, match="unequal"):
        fits.write_params(path, typical_params(cp_idn=[240e-6, 244e-6]))
    fits.write_params(path, typical_params())
    text = path.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("osc_lcv"))
    path.write_text(text.replace(line, line.split("#")[0].strip().rsplit(" ", 1)[0]))
    with pytest.raises(ParamError, match="unequal"):
        fits.read_params(path)


def test_params_other_faults(tmp_path):
    with pytest.raises(ParamError):
        fits.parse_params("f_ref = 5e8\nf_ref = 5e8\n")
    with pytest.raises(ParamError):
        fits.parse_params("bogus = 1\n")
    with pytest.raises(ParamError):
        fits.write_params(tmp_path / "p.txt", typical_params(osc_v=[0.3, 0.75, 0.6, 0.45, 0.9]))
    with pytest.raises(ParamError):
        fits.write_params(tmp_path / "p.txt", typical_params(n_div=32.5))
    with pytest.raises(ParamError):
        fits.read_params(tmp_path / "absent.txt")


def test_fit_amplitude_known_answer():
    from benches.herz import fits
    segs = [{"code": 15, "swing": 0.80, "f": 15.99e9},
            {"code": 6, "swing": 0.55, "f": 16.00e9},
            {"code": 5, "swing": 0.47, "f": 16.001e9}]
    got = fits.fit_amplitude(segs, 6)
    assert got["amp_sat_v"] == pytest.approx(0.80)
    assert got["amp_max_v"] == pytest.approx(0.55 * 57 / 30)
    assert got["amp_trip_v"] == pytest.approx(0.51)
    assert got["osc_df_tail_hz"] == pytest.approx(-1e6)   # f falls as the tail rises
    assert got["osc_tail_fit"] == 6


def test_fit_amplitude_needs_the_kept_code():
    from benches.herz import fits
    with pytest.raises(MeasureError):
        fits.fit_amplitude([{"code": 15, "swing": 0.8, "f": 16e9}], 6)
