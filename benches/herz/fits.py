#!/usr/bin/env python3
from __future__ import annotations

import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.herz import decks, measure, osc_level, spice, tail  # noqa: E402
from benches.herz.measure import MeasureError  # noqa: E402

F_REF = 500e6
N_DIV = 32
F_TARGET = N_DIV * F_REF
V_LO, V_HI = 0.30, 0.90
CP_CODE = decks.ICP_CODE

# ---- BANK FIT
FIT_CODES = (0, 1, 2, 4, 8, 16, 32)
HELD_BACK = (63, 42, 21)   # held back when no code is given, a given code taking the first place
FIT_TOL_MHZ = 5.0          # a third of one count of the search (15.625 MHz)

# ---- VARACTOR AND GAIN
# One vtune a run, set through the filter. A vtune step inside a run is not used, because the
# tank follows 89 % of a step within 0.2 ns and the rest over 5 to 10 ns as the varactor's gate
# levels settle, so 0.5 ns a point read the gain 11 to 15 % low.
VAR_POINTS = (0.30, 0.45, 0.75, 0.90)   # and vmid
KVCO_STEP = 0.025
KVCO_SPAN = 1              # steps each side of the lock vtune (DR-4)
MERGE_V = 0.005            # a gain point this close to a table point replaces it
T_OSC = 3.0e-9             # at 2.5 ns the tank still drifted 17 MHz in 0.25 ns at tt, and the
T_MEAS = 0.5e-9            # table's spread by 1 % with it
T_OSC_COLD = 4.5e-9        # below 0 C the tank settles with about 0.6 ns (vco bench's T_RUN_COLD)
T_RSTB = 0.3e-9            # divider reset released, as in the vco bench
TSPC_GAP = 0.4e-9          # a TSPC stage's clock to output, a longer gap being its reset's release
KICK = 0.05

# ---- DETECTOR AND PUMP
STEADY = 3                 # cycles a phase is held; the first of each is left out (the pump's
                           # dump node and vbp still carry the last phase's charge)
GROUPS = tuple(x * 1e-12 for x in (120, 75, 40, 10, -20, -60, -110))   # fb minus ref, aimed
PHASES = (0.0,) + tuple(g for g in GROUPS for _ in range(STEADY))
FB_LEAD = 60e-12           # ck1's source edge ahead of the reference's for phase 0 at tt, with
                           # refbuf's coupling settled (phase 0 lands at +2 ps at tt, -13 at fast
                           # and +30 at slow: detector runs on 46e1670's cells)
T_HOLD = 1.0e-9
T_REF0 = 1.5e-9
PHASE_FIT = 45e-12         # half-width of the line through the pump's zero crossing
T_QUIET = (0.7e-9, 0.2e-9)    # before each reference edge, with the pump's sources off
DUMP_SPAN = 5e-3              # V: least spread of the dump node's offsets to read its switch charge
GAIN_SPAN = (10e-12, 130e-12)   # phases from the zero crossing over which each side's gain is read
CP_POINTS = 13             # 0.30 to 0.90 V in 50 mV

# ---- FILTER
AC_POINTS = 4              # a decade
R1_BAND = (1e5, 1e7)       # Hz, R1 read about the loop's zero and crossover
R3_BAND = (1e8, 1e9)       # Hz, R3 read about the third pole

# ---- TAIL
# cells/vco_core.sp: 12 fixed emitter units and binary segments of 3, 6, 12 and 24
TAIL_UNITS_FIXED = 12
TAIL_UNITS_LSB = 3
TAIL_TAU = 1.1e-9          # s: the tail settles within 2 % of a code step in 4.4 ns, about four
                           # time constants (tail_start bench's tail_step_settle_ns)

# ---- PARAMETER KEYS
# the keys model/params.cpp reads
KEYS = ("f_ref", "n_div", "osc_lc0", "osc_ldc", "osc_v", "osc_lcv", "div_delay", "cnt_delay",
        "pfd_reset", "pfd_skew", "cp_v", "cp_iup", "cp_idn", "cp_code", "r1", "c1", "c2", "r3",
        "c3", "vmid", "r_hold", "pump_gain_up", "pump_gain_dn", "pump_switch_c", "dump_c",
        "dump_g", "amp_max_v", "amp_sat_v", "amp_trip_v", "tail_units_fixed", "tail_units_lsb",
        "tail_tau_s", "osc_df_tail_hz", "osc_tail_fit")
LISTS = ("osc_ldc", "osc_v", "osc_lcv", "cp_v", "cp_iup", "cp_idn")
WHOLE = ("n_div", "cp_code", "tail_units_fixed", "tail_units_lsb", "osc_tail_fit")
SAME_LENGTH = (("osc_v", "osc_lcv"), ("cp_v", "cp_iup", "cp_idn"))
UNITS = {"f_ref": "Hz", "osc_lc0": "s^2", "osc_ldc": "s^2", "osc_v": "V", "osc_lcv": "s^2",
         "div_delay": "s", "cnt_delay": "s", "pfd_reset": "s", "pfd_skew": "s", "cp_v": "V",
         "cp_iup": "A", "cp_idn": "A", "r1": "ohm", "c1": "F", "c2": "F", "r3": "ohm", "c3": "F",
         "vmid": "V", "r_hold": "ohm", "pump_gain_up": "of Iup", "pump_gain_dn": "of Idn",
         "pump_switch_c": "F", "dump_c": "F", "dump_g": "S", "amp_max_v": "V", "amp_sat_v": "V",
         "amp_trip_v": "V", "tail_units_fixed": "units", "tail_units_lsb": "units",
         "tail_tau_s": "s", "osc_df_tail_hz": "Hz a tail code", "osc_tail_fit": "tail code"}


class ParamError(MeasureError):
    """A parameter file or set that lacks a key the model reads, or holds a bad value."""


# ---- PARAMETER FILE

def check_params(params: dict) -> None:
    missing = [k for k in KEYS if k not in params]
    if missing:
        raise ParamError(f"missing key '{missing[0]}'")
    unknown = [k for k in params if k not in KEYS]
    if unknown:
        raise ParamError(f"unknown key '{unknown[0]}'")
    for key in KEYS:
        values = params[key] if key in LISTS else [params[key]]
        if key in LISTS and len(values) == 0:
            raise ParamError(f"{key} has no value")
        for val in values:
            if isinstance(val, bool) or not isinstance(val, (int, float, np.floating, np.integer)):
                raise ParamError(f"{key}: {val!r} is not a number")
            if not math.isfinite(val):
                raise ParamError(f"{key}: {val!r} is not finite")
        if key in WHOLE and values[0] != int(values[0]):
            raise ParamError(f"{key} must be a whole number, not {values[0]}")
    for group in SAME_LENGTH:
        lengths = [len(params[k]) for k in group]
        if len(set(lengths)) != 1:
            raise ParamError(f"{', '.join(group)} have unequal lengths ({lengths})")
    if len(params["osc_ldc"]) != 6:
        raise ParamError(f"osc_ldc needs 6 values, one a bank bit, not {len(params['osc_ldc'])}")
    for key in ("osc_v", "cp_v"):
        if np.any(np.diff(params[key]) <= 0):
            raise ParamError(f"{key} must rise")
    for key in ("pump_gain_up", "pump_gain_dn"):
        if not 0.3 < params[key] <= 1.2:
            raise ParamError(f"{key} must lie in (0.3, 1.2], not {params[key]}")
    if not 0 <= params["pump_switch_c"] < 1e-12:
        raise ParamError(f"pump_switch_c must lie in [0, 1 pF), not {params['pump_switch_c']}")
    for key in ("dump_c", "dump_g", "amp_max_v", "amp_sat_v", "amp_trip_v", "tail_tau_s",
                "tail_units_fixed", "tail_units_lsb"):
        if not params[key] > 0:
            raise ParamError(f"{key} must be > 0, not {params[key]}")
    if not 0 <= params["osc_tail_fit"] <= tail.TOP:
        raise ParamError(f"osc_tail_fit must lie in 0..{tail.TOP}, not {params['osc_tail_fit']}")


def number_text(key: str, val: float) -> str:
    return str(int(val)) if key in WHOLE else f"{float(val):.10g}"


def write_params(path, params: dict) -> None:
    check_params(params)
    lines = []
    for key in KEYS:
        values = params[key] if key in LISTS else [params[key]]
        text = " ".join(number_text(key, v) for v in values)
        unit = f"  # {UNITS[key]}" if key in UNITS else ""
        lines.append(f"{key} = {text}{unit}")
    Path(path).write_text("\n".join(lines) + "\n")


def parse_params(text: str, source: str = "parameters") -> dict:
    found: dict[str, list[float]] = {}
    for n, raw in enumerate(text.splitlines(), start=1):
        tokens = raw.split("#", 1)[0].replace("=", " = ").split()
        i = 0
        while i < len(tokens):
            if i + 1 >= len(tokens) or tokens[i + 1] != "=":
                raise ParamError(f"{source}:{n}: expected `key = value`, got '{tokens[i]}'")
            key = tokens[i]
            if key not in KEYS:
                raise ParamError(f"{source}:{n}: unknown key '{key}'")
            if key in found:
                raise ParamError(f"{source}:{n}: key '{key}' given twice")
            i += 2
            values = []
            while i < len(tokens) and not (i + 1 < len(tokens) and tokens[i + 1] == "="):
                try:
                    val = float(tokens[i])
                except ValueError:
                    raise ParamError(f"{source}:{n}: {key}: '{tokens[i]}' is not a number"
                                     ) from None
                if not math.isfinite(val):
                    raise ParamError(f"{source}:{n}: {key}: '{tokens[i]}' is not finite")
                values.append(val)
                i += 1
            if not values:
                raise ParamError(f"{source}:{n}: {key} has no value")
            if key not in LISTS and len(values) != 1:
                raise ParamError(f"{source}:{n}: {key} takes one number, got {len(values)}")
            found[key] = values
    params = {}
    for key in KEYS:
        if key not in found:
            raise ParamError(f"{source}: missing key '{key}'")
        params[key] = found[key] if key in LISTS else found[key][0]
        if key in WHOLE:
            if params[key] != int(params[key]):
                raise ParamError(f"{source}: {key} must be a whole number")
            params[key] = int(params[key])
    check_params(params)
    return params


def read_params(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such parameter file")
    return parse_params(path.read_text(), str(path))


# ---- TANK EQUATION

def lc_of(f):
    """L C of a tank at frequency f: 1 / (2 pi f)^2."""
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError(f"frequency not positive: {f}")
    out = 1.0 / (2 * math.pi * f) ** 2
    return float(out) if out.ndim == 0 else out


def bank_row(code: int) -> list[float]:
    if not 0 <= code <= 63:
        raise MeasureError(f"band code {code} is not 0..63")
    return [1.0] + [float((code >> k) & 1) for k in range(6)]


def fit_tank(freqs: dict) -> tuple[float, list[float]]:
    """lc0 and the six ldc_k from frequencies at vmid (Hz by code), by least squares on L C."""
    codes = sorted(freqs)
    a = np.array([bank_row(c) for c in codes])
    if np.linalg.matrix_rank(a) < 7:
        raise MeasureError(f"codes {codes} do not set code 0 and every bank bit apart")
    x = np.array([lc_of(freqs[c]) for c in codes])
    scale = float(np.mean(x))
    sol = np.linalg.lstsq(a, x / scale, rcond=None)[0] * scale
    return float(sol[0]), [float(d) for d in sol[1:]]


def tank_frequency(lc0: float, ldc, code: int, lcv: float = 0.0) -> float:
    x = float(np.dot(bank_row(code), [lc0] + list(ldc))) + lcv
    if not x > 0:
        raise MeasureError(f"L C not positive at code {code}")
    return 1.0 / (2 * math.pi * math.sqrt(x))


def held_back_errors(lc0: float, ldc, freqs: dict) -> dict:
    """Fitted minus simulated frequency (Hz) at each code of freqs."""
    return {c: tank_frequency(lc0, ldc, c) - f for c, f in freqs.items()}


def worst_error(errors: dict) -> tuple[int, float]:
    """The code of largest |error| and its signed error."""
    code, _ = measure.worst({str(c): abs(e) for c, e in errors.items()})
    return int(code), errors[int(code)]


def held_back_codes(code: int | None) -> list[int]:
    out = [] if code is None or code in FIT_CODES else [code]
    out += [c for c in HELD_BACK if c not in out]
    return out[:3]


# ---- VARACTOR TABLE AND GAIN

def lcv_at(v_points, lcv_points, vmid: float, v: float) -> float:
    """The model's varactor table at v: linear between points, held at its ends, zero at vmid
    when the table has no point there."""
    vp, xp = list(v_points), list(lcv_points)
    if not any(abs(p - vmid) < 1e-6 for p in vp):
        k = int(np.searchsorted(vp, vmid))
        vp.insert(k, vmid)
        xp.insert(k, 0.0)
    return float(np.interp(v, vp, xp))


def model_frequency(params: dict, code: int, v: float) -> float:
    return tank_frequency(params["osc_lc0"], params["osc_ldc"], code,
                          lcv_at(params["osc_v"], params["osc_lcv"], params["vmid"], v))


def model_gain(params: dict, code: int, v: float, step: float = KVCO_STEP) -> float:
    """df/dvtune (Hz/V) over a 25 mV step centred on v, as the model takes it."""
    return (model_frequency(params, code, v + step / 2) -
            model_frequency(params, code, v - step / 2)) / step


def lock_vtune(params: dict, code: int, f: float = F_TARGET) -> float:
    lo, hi = params["osc_v"][0], params["osc_v"][-1]
    f_lo, f_hi = model_frequency(params, code, lo), model_frequency(params, code, hi)
    if (f - f_lo) * (f - f_hi) > 0:
        raise MeasureError(f"code {code} spans {f_lo / 1e9:.4f} to {f_hi / 1e9:.4f} GHz over "
                           f"{lo:.2f} to {hi:.2f} V: no lock point at {f / 1e9:g} GHz")
    rising = f_hi > f_lo
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if (model_frequency(params, code, mid) < f) == rising:
            lo = mid
        else:
            hi = mid
        if hi - lo < 1e-9:
            break
    return 0.5 * (lo + hi)


def kvco_points(v_lock: float, vmid: float) -> list[float]:
    """25 mV steps either side of the lock vtune (not the lock vtune itself: the gain at lock is
    the slope between them), kept inside the tuning window; a lock vtune within MERGE_V of vmid
    takes vmid as the centre."""
    centre = vmid if abs(v_lock - vmid) < MERGE_V else v_lock
    centre = min(max(centre, V_LO + KVCO_SPAN * KVCO_STEP), V_HI - KVCO_SPAN * KVCO_STEP)
    return [round(centre + k * KVCO_STEP, 4) for k in range(-KVCO_SPAN, KVCO_SPAN + 1) if k]


def relative_lc(freqs: dict, vmid: float) -> dict:
    """L C at each vtune (Hz by vtune) less that at vmid, which freqs must hold."""
    if vmid not in freqs:
        raise MeasureError(f"the varactor table has no run at vmid ({vmid:.4f} V)")
    x0 = lc_of(freqs[vmid])
    return {v: lc_of(f) - x0 for v, f in freqs.items()}


def varactor_table(freqs: dict, fine, vmid: float) -> tuple[list[float], list[float]]:
    """osc_v and osc_lcv from the frequency at each vtune (Hz by vtune, vmid among them); the
    vtunes in `fine` are the gain points about the lock point."""
    x = relative_lc(freqs, vmid)
    return merge_table({v: x[v] for v in freqs if v not in fine},
                       {v: x[v] for v in fine}, vmid)


def merge_table(table: dict, fine: dict, vmid: float) -> tuple[list[float], list[float]]:
    """One varactor table (vtune -> L C relative to vmid) from the coarse points and the gain
    points; a gain point within MERGE_V of a coarse point other than vmid replaces it."""
    merged = {v: x for v, x in table.items()
              if v == vmid or all(abs(v - u) >= MERGE_V for u in fine)}
    merged.update({v: x for v, x in fine.items() if abs(v - vmid) >= MERGE_V})
    v = sorted(merged)
    return v, [merged[p] for p in v]


# ---- WAVEFORMS

def read_columns(path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file of real vectors (single scale, names in the first line) of any
    scale: time, frequency or a DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file (did the simulation run?)")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{n}: {len(fields)} fields where {len(names)} are named")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as err:
            raise MeasureError(f"{path}:{n}: not a number: {err}") from None
    data = np.asarray(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def all_crossings(t, v, level: float = 0.0) -> np.ndarray:
    return np.sort(np.concatenate([measure.crossings(t, v, level, "rise"),
                                   measure.crossings(t, v, level, "fall")]))


def hop_delay(out_edges, in_edges, max_gap: float) -> float:
    """One stage's delay: from the latest output edge that has an input edge at most max_gap
    before it, back to that input edge."""
    in_edges = np.asarray(in_edges, dtype=float)
    for e in np.asarray(out_edges, dtype=float)[::-1]:
        k = int(np.searchsorted(in_edges, e)) - 1
        if k >= 0 and e - in_edges[k] <= max_gap:
            return float(e - in_edges[k])
    raise MeasureError(f"no output edge within {max_gap * 1e12:.0f} ps of an input edge")


def divider_delays(data: dict, vdd: float) -> tuple[float, float, float]:
    """Tank crossing to the fb edge at the detector and to the rising cnt_clk edge, and the
    first stage's delay (s), each stage taken at its latest edge in the run."""
    # The CML stages are settled by the run's end, while a TSPC stage's rising edge may come
    # early when the reset releases it. The first stage's delay must stay under half a tank
    # period for the crossing before an output edge to be the one that clocked it.
    t = data["time"]
    half = vdd / 2
    tank = all_crossings(t, data["tank"])
    cml = [all_crossings(t, data[f"d{k}"]) for k in (1, 2, 3, 4)]
    rise = {k: measure.crossings(t, data[k], half, "rise")
            for k in ("ck1", "fb", "fbl", "q2", "cnt")}
    hops = [hop_delay(cml[0], tank, 1.0)]
    hops += [hop_delay(cml[k + 1], cml[k], 1.0) for k in range(3)]
    half_period = 0.5 / measure.frequency(t, data["tank"], 0.0, t_from=t[-1] - T_MEAS, min_cycles=5)
    if hops[0] > 0.9 * half_period:
        raise MeasureError(f"the first divider stage's delay ({hops[0] * 1e12:.1f} ps) is near "
                           f"half a tank period ({half_period * 1e12:.1f} ps): the tank edge that "
                           "clocked it is ambiguous")
    to_fb = (sum(hops) + hop_delay(rise["ck1"], cml[3], 1.0) +
             hop_delay(rise["fb"], rise["ck1"], TSPC_GAP))
    div = to_fb + hop_delay(rise["fbl"], rise["fb"], TSPC_GAP)
    cnt = (to_fb + hop_delay(rise["q2"], rise["fb"], TSPC_GAP) +
           hop_delay(rise["cnt"], rise["q2"], TSPC_GAP))
    return div, cnt, hops[0]


# ---- DECKS

def subckt_ports(env: dict, cell: str) -> list[str]:
    text = Path(env["netlist"]).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise MeasureError(f"signoff's netlist has no subcircuit {cell}")
    return [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


def instance(env: dict, name: str, cell: str, nodes: dict) -> str:
    """An instance of a cell wired by port name, in the port order of signoff's netlist."""
    ports = subckt_ports(env, cell)
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise MeasureError(f"{cell} has port '{missing[0]}', which the fit's deck does not wire")
    return f"{name} {' '.join(nodes[p] for p in ports)} {cell}\n"


def bias_block(suffix: str = "", loads: bool = True) -> str:
    """The bias cell; with loads, its vcc outputs go into their destinations' input diodes
    (one Vbe each), for decks that do not hold those destinations."""
    s = suffix
    outs = ["ivco", "idiv0", "idiv1", "idiv2", "idiv3", "ibuf", "icml"]
    txt = (f"xbias{s} en iref{s} " + " ".join(o + s for o in outs) +
           f" vmid{s} vvar{s} vdd vcc 0 bias\n")
    if loads:
        txt += "".join(f"xq{o}{s} {o}{s} {o}{s} 0 0 npn13G2 Nx=1\n" for o in outs)
    return txt


def pump(env: dict, name: str, out: str, sense: str, iref: str, vmid: str,
         up: str, upb: str, dn: str, dnb: str) -> str:
    return instance(env, name, "cp", {
        "up": up, "upb": upb, "dn": dn, "dnb": dnb, "out": out, "sense": sense, "hold": "hold",
        "vmid": vmid, "icp0": "icp0", "icp1": "icp1", "icp2": "icp2", "iref": iref,
        "vdd": "vdd", "vss": "0"})


def detector(env: dict, ref: str, fb: str) -> str:
    return instance(env, "xpfd", "pfd", {"ref": ref, "fb": fb, "hold": "hold", "up": "up",
                                         "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd",
                                         "vss": "0"})


def pfd_inverter(name: str, inp: str, out: str) -> str:
    """A detector-sized output inverter (1 um / 2 um), the pump's real drive at DC."""
    return (f"x{name}n {out} {inp} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p "
            "ps=2.68u pd=2.68u\n"
            f"x{name}p {out} {inp} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p "
            "ps=4.68u pd=4.68u\n")


def write_block(names: dict, path: str = "data.txt") -> str:
    """Control lines that write the named expressions with wrdata."""
    lets = "".join(f"let {k} = {v}\n" for k, v in names.items())
    return lets + "set wr_singlescale\nset wr_vecnames\n" + f"wrdata {path} {' '.join(names)}\n"


def hold_switch_deck(env: dict, v_lo: float, v_hi: float, step: float) -> str:
    """The pump in hold at code 3 with its output on a swept source; the bias cell's vmid and
    pump reference, the varactor's divider on vvar."""
    txt = decks.preamble(env, "fits: hold level and hold switch", [])
    txt += decks.logic_bit("en", 1) + decks.logic_bit("hold", 1) + decks.icp_bits(CP_CODE)
    txt += bias_block()
    txt += "xvar vcc vcc vmid vvar 0 varactor\n"
    txt += pfd_inverter("ion", "0", "on") + pfd_inverter("ioff", "vdd", "off")
    txt += pump(env, "xcp", "po", "po", "iref", "vmid", "off", "on", "off", "on")
    txt += "vpo po 0 dc 0.6\n"
    txt += (".control\n"
            f"dc vpo {v_lo:.4f} {v_hi:.4f} {step:.4f}\n" +
            write_block({"vpo_v": "v(po)", "ipo": "-i(vpo)", "vmid_v": "v(vmid)"}) +
            "quit\n.endc\n.end\n")
    return txt


def cp_deck(env: dict) -> str:
    """Two pumps at code 3, one with up held on, one with down held on, each with its own bias
    cell, their outputs on one swept level through 0 V meters."""
    txt = decks.preamble(env, "fits: pump currents over the tuning window", [])
    txt += decks.logic_bit("en", 1) + decks.logic_bit("hold", 0) + decks.icp_bits(CP_CODE)
    txt += pfd_inverter("ion", "0", "on") + pfd_inverter("ioff", "vdd", "off")
    for s, up in (("u", True), ("d", False)):
        txt += bias_block(s)
        txt += f"xvar{s} vcc vcc vmid{s} vvar{s} 0 varactor\n"
        sig = ("on", "off", "off", "on") if up else ("off", "on", "on", "off")
        txt += pump(env, f"xcp{s}", f"o{s}", f"o{s}", f"iref{s}", f"vmid{s}", *sig)
        txt += f"vm{s} o{s} vo dc 0\n"
    txt += "vo vo 0 dc 0.6\n"
    step = (V_HI - V_LO) / (CP_POINTS - 1)
    txt += (".control\n"
            f"dc vo {V_LO:.4f} {V_HI + step / 4:.4f} {step:.4f}\n" +
            write_block({"vo_v": "v(vo)", "iup": "i(vmu)", "idn": "-i(vmd)"}) +
            "quit\n.endc\n.end\n")
    return txt


def lpf_deck(env: dict) -> str:
    """The filter as it sits in the loop, by AC: a 1 A test current into the pump node, the
    pump at rest on it (hold low), the loop's wires, the varactor on vtune (tank nodes on vcc)."""
    txt = decks.preamble(env, "fits: loop filter by AC", [])
    txt += decks.logic_bit("en", 1) + decks.logic_bit("hold", 0) + decks.icp_bits(CP_CODE)
    txt += bias_block()
    txt += pfd_inverter("ion", "0", "on") + pfd_inverter("ioff", "vdd", "off")
    txt += pump(env, "xcp", "cpo", "n1", "iref", "vmid", "off", "on", "off", "on")
    txt += instance(env, "xlpf", "lpf", {"in": "cpo", "out": "vtune", "c1": "n1", "vss": "0"})
    txt += ("cwcp cpo 0 5f   ; wire: as in the loop core\n"
            "cwvt vtune 0 20f  ; wire: as in the loop core\n"
            "xvar vcc vcc vtune vvar 0 varactor\n"
            "* test fixture: the pump node's DC level, nothing at AC\n"
            "rdc vmid cpo 1g\n"
            "iac 0 cpo dc 0 ac 1\n")
    names = {"fr": "real(frequency)"}
    for node, key in (("cpo", "vin"), ("n1", "vn1"), ("vtune", "vout")):
        names[f"{key}_re"] = f"real(v({node}))"
        names[f"{key}_im"] = f"imag(v({node}))"
    txt += (".control\n"
            f"ac dec {AC_POINTS} 1e4 3e9\n" + write_block(names) + "quit\n.endc\n.end\n")
    return txt


def osc_length(env: dict) -> float:
    return T_OSC_COLD if env["temp"] < 0 else T_OSC


def osc_deck(env: dict, code: int, vtune: float, t_stop: float | None = None,
             chain: bool = False) -> str:
    """The oscillator level, vtune set through the filter, loaded by outbuf and the divider
    level with fb's and cnt_clk's loads (chain) or the divider's first two stages, as in vco."""
    vcc = env["vcc"]
    t_stop = t_stop or osc_length(env)
    txt = decks.preamble(env, f"fits: oscillator at code {code}, vtune {vtune:.4f} V",
                         ["vco", "divider"] if chain else ["vco"])
    txt += decks.logic_bit("en", 1) + decks.band_bits(code) + decks.logic_bit("hold", 1)
    txt += bias_block(loads=False)
    txt += ("* the pump's reference input, as a diode-connected nmos (no pump in this deck)\n"
            "xmcpref iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1\n")
    txt += f"vvt vtin 0 {vtune:.4f}\n"
    txt += instance(env, "xlpf", "lpf", {"in": "vtin", "out": "vtune", "c1": "n1", "vss": "0"})
    # hold low, as in lock: the tail filter's fast-start switch open
    txt += decks.logic_bit("tailhold", 0) + tail.bits(tail.code_at(env))
    txt += decks.logic_bit("amp_en", 0)     # the peak detector off, as in lock
    txt += ("xvco tp tn vtune vvar b0 b1 b2 b3 b4 b5 ivco tailhold t0 t1 t2 t3 amp_en amp_hi vcc vdd "
            "0 vco\n" + decks.logic_load("amp_hi") +
            "xbuf tp tn op on ibuf vcc 0 outbuf\n" + decks.output_load())
    names = {"tank": "v(tp)-v(tn)", "vmid_v": "v(vmid)"}
    saves = "v(tp) v(tn) v(vmid)"
    if chain:
        txt += decks.logic_bit("rstb", pwl=[(0, 0), (T_RSTB, 1)])
        txt += ("xdiv tp tn fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd 0 divider\n"
                "rwfb fb fbl 60  ; wire: as in the loop core\n"
                "cwfb fbl 0 15f  ; wire: as in the loop core\n" +
                detector(env, "0", "fbl") + pfd_inverter("icnt", "cnt_clk", "cntl"))
        names.update({"fb": "v(fb)", "fbl": "v(fbl)", "cnt": "v(cnt_clk)", "q2": "v(xdiv.q2)",
                      "ck1": "v(xdiv.ck1)"})
        names.update({f"d{k}": f"v(xdiv.d{k}p)-v(xdiv.d{k}n)" for k in range(1, 5)})
        saves += (" v(fb) v(fbl) v(cnt_clk) v(xdiv.q2) v(xdiv.ck1) " +
                  " ".join(f"v(xdiv.d{k}p) v(xdiv.d{k}n)" for k in range(1, 5)))
    else:
        txt += decks.divider_front()
    txt += f".ic v(tp)={vcc + KICK:.4f} v(tn)={vcc - KICK:.4f}\n"
    # gmin as in the vco bench's decks, whose operating point failed at fast, 105 C, without it
    txt += (".option method=trap klu gmin=1e-9\n"
            f".save {saves}\n"
            ".control\n"
            f"tran 1.25p {t_stop:.6g} 0 1.25p\n" + write_block(names) +
            "rusage time totiter\nquit\n.endc\n.end\n")
    return txt


def pfd_deck(env: dict, phases, fb_lead: float, a_low: float) -> tuple[str, float]:
    """Deck and stop time of refbuf, detector, pump and filter as in loop_core, with fb from a
    TSPC stage whose 1 GHz clock sets each cycle's phase; a_low: refbuf's settled input
    (decks.refbuf_low)."""
    n = len(phases)
    t_stop = T_REF0 + (n - 1) / F_REF + 1.2e-9
    txt = decks.preamble(env, "fits: reference buffer, detector and pump", [])
    txt += decks.logic_bit("en", 1) + decks.icp_bits(CP_CODE)
    txt += decks.logic_bit("hold", pwl=[(0, 1), (T_HOLD, 0)])
    txt += decks.logic_bit("rstb", pwl=[(0, 0), (0.3e-9, 1)])
    txt += bias_block()
    txt += ("* reference: 500 MHz, 0.8 V, 100 ps edges, from a 50 ohm source, as in the level\n"
            f"vref rsrc 0 PULSE(0 0.8 {T_REF0 - 50e-12:.6g} 100p 100p 900p 2n)\n"
            "rref rsrc ref 50\n"
            "xref ref refo vdd 0 refbuf\n"
            "cwref refo 0 10f  ; wire: as in the loop core\n"
            "xlck1 refo c250 c250b rstb vdd 0 tspc_div2\n"
            "xlck2 c250 clk clkb rstb vdd 0 tspc_div2\n")
    edges = []
    for k, phase in enumerate(phases):
        rise = T_REF0 + k / F_REF + phase - fb_lead
        edges += [rise, rise + 0.5e-9, rise + 1e-9, rise + 1.5e-9]
    pts = ["0 0"]
    for j, t in enumerate(edges):
        high = j % 2 == 0
        pts.append(f"{t - 15e-12:.6g} {'0' if high else '{vdd}'} {t + 15e-12:.6g} "
                   f"{'{vdd}' if high else '0'}")
    txt += ("* fb: a 1 GHz clock of 30 ps edges from a 50 ohm source through two inverters (the\n"
            "* level converter's output stage), into the TSPC stage that makes fb in the divider\n"
            f"vck cks 0 PWL({' '.join(pts)})\n"
            "rck cks ck0 50\n" +
            "xck1n ckm ck0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
            "xck1p ckm ck0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1\n"
            "xck2n ck1 ckm 0 0 sg13_lv_nmos w=2u l=0.13u ng=2\n"
            "xck2p ck1 ckm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2\n"
            "xt1 ck1 fb fbb rstb vdd 0 tspc_div2\n"
            "xt2 fb q2 q2b rstb vdd 0 tspc_div2\n"
            "rwfb fb fbl 60  ; wire: as in the loop core\n"
            "cwfb fbl 0 15f  ; wire: as in the loop core\n" + detector(env, "refo", "fbl"))
    txt += pump(env, "xcp", "cpx", "n1", "iref", "vmid", "up", "upb", "dn", "dnb")
    txt += ("vcpm cpx cpo 0  ; the pump's current out of its own port\n" +
            instance(env, "xlpf", "lpf", {"in": "cpo", "out": "vtune", "c1": "n1", "vss": "0"}) +
            "cwcp cpo 0 5f   ; wire: as in the loop core\n"
            "cwvt vtune 0 20f  ; wire: as in the loop core\n"
            "xvar vcc vcc vtune vvar 0 varactor\n")
    txt += decks.refbuf_start("xref", a_low)
    names = {"refo": "v(refo)", "fbl": "v(fbl)", "up": "v(up)", "dn": "v(dn)",
             "icp": "i(vcpm)", "cpo": "v(cpo)", "dump": "v(xcp.dump)"}
    txt += (".option method=trap klu\n"
            ".save v(refo) v(fbl) v(up) v(dn) i(vcpm) v(cpo) v(xcp.dump)\n"
            ".control\n"
            f"tran 1p {t_stop:.6g} 0 10p\n" + write_block(names) +
            "rusage time totiter\nquit\n.endc\n.end\n")
    return txt, t_stop


# ---- MEASUREMENTS

def fit_hold(env: dict, folder: Path) -> dict:
    """vmid: where the held pump node draws no current; r_hold: its slope there."""
    mid = env["vdd"] / 2
    spice.run(hold_switch_deck(env, mid - 0.1, mid + 0.1, 0.005), folder, ["data.txt"])
    d = read_columns(folder / "data.txt")
    v, i = d["vpo_v"], d["ipo"]
    k = np.nonzero((i[:-1] <= 0) & (i[1:] > 0))[0]
    if len(k) != 1:
        raise MeasureError(f"the held pump node does not cross zero current once between "
                           f"{v[0]:.3f} and {v[-1]:.3f} V")
    k = int(k[0])
    vmid = float(v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k]))
    near = np.abs(v - vmid) <= 0.0125
    slope = np.polyfit(v[near], i[near], 1)[0]
    if not slope > 0:
        raise MeasureError(f"the hold switch's conductance is not positive ({slope:.4g} S)")
    return {"vmid": vmid, "r_hold": float(1 / slope)}


def fit_pump(env: dict, folder: Path) -> dict:
    spice.run(cp_deck(env), folder, ["data.txt"])
    d = read_columns(folder / "data.txt")
    v = np.round(d["vo_v"], 6)
    if len(v) != CP_POINTS or abs(v[0] - V_LO) > 1e-6 or abs(v[-1] - V_HI) > 1e-6:
        raise MeasureError(f"the pump sweep gave {len(v)} points from {v[0]} to {v[-1]} V")
    iup, idn = d["iup"], d["idn"]
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise MeasureError("a pump current is not positive over the tuning window")
    return {"cp_v": [float(x) for x in v], "cp_iup": [float(x) for x in iup],
            "cp_idn": [float(x) for x in idn]}


def fit_filter_admittance(freq, vin, vn1, vout) -> dict:
    """R1, C1, C2, R3, C3 from the node voltages of the filter for 1 A into its input.

    Currents at the input: 1 = jw C2 vin + jw C1 vn1 + jw C3 vout (whatever passes R1 ends on
    C1, whatever passes R3 on C3), least squares over frequency for the three capacitances;
    then R1 = (vin - vn1) / (jw C1 vn1) about the loop's zero and crossover, and R3 = (vin -
    vout) / (jw C3 vout) about the third pole."""
    freq = np.asarray(freq, dtype=float)
    vin, vn1, vout = (np.asarray(x, dtype=complex) for x in (vin, vn1, vout))
    if not (len(freq) == len(vin) == len(vn1) == len(vout)) or len(freq) < 4:
        raise MeasureError("the filter fit needs four or more frequencies, each with three "
                           "voltages")
    jw = 2j * math.pi * freq
    cols = np.stack([jw * vn1, jw * vin, jw * vout], axis=1)
    a = np.concatenate([cols.real, cols.imag])
    b = np.concatenate([np.ones(len(freq)), np.zeros(len(freq))])
    c1, c2, c3 = np.linalg.lstsq(a, b, rcond=None)[0]
    if not (c1 > 0 and c2 > 0 and c3 > 0):
        raise MeasureError(f"filter capacitances not positive: C1 {c1:.4g}, C2 {c2:.4g}, "
                           f"C3 {c3:.4g} F")
    r1_band = (freq >= R1_BAND[0]) & (freq <= R1_BAND[1])
    r3_band = (freq >= R3_BAND[0]) & (freq <= R3_BAND[1])
    if not r1_band.any() or not r3_band.any():
        raise MeasureError("the filter's AC run does not reach the bands where R1 and R3 are read")
    r1 = np.real((vin - vn1) / (jw * c1 * vn1))[r1_band]
    r3 = np.real((vin - vout) / (jw * c3 * vout))[r3_band]
    return {"r1": float(np.median(r1)), "c1": float(c1), "c2": float(c2),
            "r3": float(np.median(r3)), "c3": float(c3)}


def fit_filter(env: dict, folder: Path) -> dict:
    spice.run(lpf_deck(env), folder, ["data.txt"])
    d = read_columns(folder / "data.txt")
    return fit_filter_admittance(d["fr"], d["vin_re"] + 1j * d["vin_im"],
                                 d["vn1_re"] + 1j * d["vn1_im"], d["vout_re"] + 1j * d["vout_im"])


def pump_line(phases, charges, i_up: float, i_dn: float) -> tuple[float, float, float]:
    """The pump's charge per cycle against the phase at the detector's pins (fb minus ref, s)
    as two lines that meet at zero charge: (zero, gain_up, gain_dn).

    A side's gain is the delivered share of its source's DC current, the slope of a line
    through the cycles GAIN_SPAN beyond the zero on that side (up: fb later, so that up is on
    alone for the difference). The zero is then the one that puts the cycles within PHASE_FIT
    of it on those slopes, and both steps run twice from the sign change's crossing. The
    cycles are steady ones (steady_cycles), so the charge a cycle leaves on the pump's own
    output capacitance at the end of its window is the one it found there."""
    p = np.asarray(phases, dtype=float)
    q = np.asarray(charges, dtype=float)
    if len(p) != len(q) or len(p) < 3:
        raise MeasureError("the pump's line needs three or more cycles, each with its charge")
    order = np.argsort(p)
    p, q = p[order], q[order]
    k = np.nonzero((q[:-1] <= 0) & (q[1:] > 0))[0]
    if len(k) == 0:
        raise MeasureError(f"the pump's charge does not change sign over the phases run "
                           f"({p[0] * 1e12:.0f} to {p[-1] * 1e12:.0f} ps)")
    k = int(k[0])
    zero = p[k] - q[k] * (p[k + 1] - p[k]) / (q[k + 1] - q[k])
    for _ in range(2):
        gains = []
        for sign, current, name in ((1, i_up, "up"), (-1, i_dn, "dn")):
            side = (sign * (p - zero) >= GAIN_SPAN[0]) & (sign * (p - zero) <= GAIN_SPAN[1])
            if np.count_nonzero(side) < 3 or np.ptp(p[side]) < 20e-12:
                raise MeasureError(f"fewer than three cycles 20 ps apart on the pump's {name} "
                                   f"side of its zero ({zero * 1e12:.1f} ps)")
            slope = np.polyfit(p[side], q[side], 1)[0] / current
            if not 0.3 < slope <= 1.2:
                raise MeasureError(f"the pump's {name} side delivers {slope:.3f} of its current "
                                   "per unit of phase, outside 0.3 to 1.2")
            gains.append(float(slope))
        near = np.abs(p - zero) <= PHASE_FIT
        if np.count_nonzero(near) < 2:
            raise MeasureError("fewer than two cycles near the pump's zero crossing")
        # q = g (p - zero) with g the side's slope: each cycle's own estimate of the zero
        slope_of = np.where(q[near] > 0, gains[0] * i_up, gains[1] * i_dn)
        zero = float(np.mean(p[near] - q[near] / slope_of))
    return zero, gains[0], gains[1]


def switch_line(phases, charges, offsets, groups, i_up: float, i_dn: float
                ) -> tuple[float, float, float, float]:
    """pump_line with the dump node taken out: (zero, gain_up, gain_dn, switch_c).

    Each cycle's charge is g I (p - zero) - switch_c v (model/pump.hpp, eqs. (2) and (3)), v the
    pump's output over its dump node before the pulse, and the cycles of one group hold one
    phase. switch_c comes from the charges' spread within the groups against that of their
    offsets (a group's first cycle finds the dump where the group before left it), so the
    line's curvature across phases does not enter it. The lines are pump_line's over the cycles
    after each group's first, with the switch charge put back, and so hold with the dump at the
    output's level. Both steps run until switch_c settles."""
    p, q, v = (np.asarray(x, dtype=float) for x in (phases, charges, offsets))
    g = np.asarray(groups)
    if not len(p) == len(q) == len(v) == len(g):
        raise MeasureError("the switch fit needs a phase, a charge, a dump offset and a group a "
                           "cycle")
    if not np.all(np.isfinite(v)):
        raise MeasureError("a dump offset is not finite")
    labels, first, counts = np.unique(g, return_index=True, return_counts=True)
    if np.any(counts < 2):
        raise MeasureError("a group of the detector run holds one cycle")
    later = np.ones(len(g), dtype=bool)
    later[first] = False
    index = np.searchsorted(labels, g)

    def within(x):
        return x - (np.bincount(index, weights=x) / counts)[index]

    v_in = within(v)
    if np.ptp(v_in) < DUMP_SPAN:
        raise MeasureError(f"the dump node's offsets spread {np.ptp(v_in) * 1e3:.1f} mV within "
                           f"the groups, under {DUMP_SPAN * 1e3:.0f}: its switch charge cannot "
                           "be read")
    switch_c = 0.0
    for _ in range(50):
        zero, up, dn = pump_line(p[later], q[later] + switch_c * v[later], i_up, i_dn)
        rest = within(q) - np.where(p > zero, up * i_up, dn * i_dn) * within(p)
        last, switch_c = switch_c, float(-np.dot(rest, v_in) / np.dot(v_in, v_in))
        if abs(switch_c - last) < 1e-19:
            break
    else:
        raise MeasureError("the pump's switch charge did not settle")
    if not 0 <= switch_c < 0.5e-12:
        raise MeasureError(f"the pump's switch charge reads {switch_c * 1e15:.1f} fF a volt, "
                           "outside 0 to 500")
    zero, up, dn = pump_line(p[later], q[later] + switch_c * v[later], i_up, i_dn)
    return zero, up, dn, switch_c


def dump_node(charges, steps, integrals) -> tuple[float, float]:
    """(dump_c, dump_g) from each cycle's charge Q into the output, the dump node's step over the
    cycle and the integral of the output over the dump node: model/pump.hpp's (1) over a cycle,
    dump_c step = -Q + dump_g integral (the switch charge (2) reaches the dump within it)."""
    q, s, w = (np.asarray(x, dtype=float) for x in (charges, steps, integrals))
    if not len(q) == len(s) == len(w) or len(q) < 4:
        raise MeasureError("the dump node's fit needs four or more cycles, each with its charge, "
                           "step and integral")
    a = np.stack([-q, w], axis=1)
    inv_c, g_over_c = np.linalg.lstsq(a, s, rcond=None)[0]
    if not (inv_c > 0 and g_over_c > 0):
        raise MeasureError("the dump node does not follow the pump's output "
                           f"(1/C {inv_c:.3g}, G/C {g_over_c:.3g})")
    dump_c, dump_g = 1 / inv_c, g_over_c / inv_c
    if not 0.1e-12 < dump_c < 20e-12:
        raise MeasureError(f"the dump node reads {dump_c * 1e12:.2f} pF, outside 0.1 to 20")
    return float(dump_c), float(dump_g)


def steady_cycles(values: list) -> list:
    """The cycles of fit_detector's run that repeat their group's phase (STEADY a group after
    the first cycle; the first of each group is left out)."""
    if len(values) != len(PHASES):
        raise MeasureError(f"{len(values)} cycles where the run sent {len(PHASES)}")
    return [v for k, v in enumerate(values[1:]) if k % STEADY]


def fit_detector(env: dict, folder: Path, fb_lead: float = FB_LEAD) -> dict:
    """Per reference cycle: phase at the detector's pins, the pump's charge into the filter,
    the time up and dn are both high and the pump's output over its dump node before the pulse;
    over each cycle but the last, the dump node's step and the integral of that offset."""
    a_low = decks.refbuf_low(env, folder / "refbuf")
    txt, t_stop = pfd_deck(env, PHASES, fb_lead, a_low)
    spice.run(txt, folder, ["data.txt"])
    d = read_columns(folder / "data.txt")
    t = d["time"]
    half = env["vdd"] / 2
    ref = measure.crossings(t, d["refo"], half, "rise")
    fb = measure.crossings(t, d["fbl"], half, "rise")
    up_r, up_f = (measure.crossings(t, d["up"], half, e) for e in ("rise", "fall"))
    dn_r, dn_f = (measure.crossings(t, d["dn"], half, e) for e in ("rise", "fall"))
    ref = ref[ref > T_HOLD + 0.1e-9]
    if len(ref) != len(PHASES):
        raise MeasureError(f"{len(ref)} reference edges after hold where {len(PHASES)} were sent")
    phases, charges, resets, offsets = [], [], [], []
    offset = d["cpo"] - d["dump"]
    quiet = ref - 0.5 * sum(T_QUIET)
    dumps = np.interp(quiet, t, d["dump"])
    integrals = [float(np.trapezoid(offset[(t >= a) & (t <= b)], t[(t >= a) & (t <= b)]))
                 for a, b in zip(quiet[:-1], quiet[1:])]
    for t_ref in ref:
        lo, hi = t_ref - 0.7e-9, t_ref + 1.1e-9
        near = fb[(fb > lo) & (fb < hi)]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} fb edges about the reference edge at "
                               f"{t_ref * 1e9:.3f} ns")
        sel = (t >= lo) & (t <= hi)
        charges.append(float(np.trapezoid(d["icp"][sel], t[sel])))
        phases.append(float(near[0] - t_ref))
        got = [x[(x > lo) & (x < hi)] for x in (up_r, up_f, dn_r, dn_f)]
        if any(len(x) != 1 for x in got):
            raise MeasureError(f"up and dn do not pulse once each about {t_ref * 1e9:.3f} ns")
        resets.append(0.5 * (got[1][0] + got[3][0]) - max(got[0][0], got[2][0]))
        before = (t >= t_ref - T_QUIET[0]) & (t <= t_ref - T_QUIET[1])
        offsets.append(float(np.mean(offset[before])))
    return {"phases": phases, "charges": charges, "resets": resets, "offsets": offsets,
            "dump_steps": [float(x) for x in np.diff(dumps)], "dump_integrals": integrals}


def osc_run(env: dict, folder: Path, code: int, vtune: float,
            chain: bool = False) -> tuple[float, dict]:
    """Frequency (Hz) over the run's last T_MEAS, and the run's waveforms (osc_deck)."""
    spice.run(osc_deck(env, code, vtune, chain=chain), folder, ["data.txt"])
    data = read_columns(folder / "data.txt")
    f = measure.frequency(data["time"], data["tank"], 0.0, t_from=osc_length(env) - T_MEAS,
                          min_cycles=5)
    return f, data


def tail_units(code: int) -> int:
    return TAIL_UNITS_FIXED + TAIL_UNITS_LSB * code


def fit_amplitude(segments: list[dict], kept: int) -> dict:
    """The model's amplitude and tail keys from a trim run that shows the rule (osc_level's
    rule_steps and trim_run at the tail table's band): the swing at the top code is the
    pair's saturated swing, the swing at the kept code scales as the tail's units and as f^2
    (the coil's series loss) to amp_max_v at 16 GHz, the trip lies between the kept code's
    swing and the one below's, and the frequency's pull a tail step is read there too."""
    by_code = {s["code"]: s for s in segments}
    if tail.TOP not in by_code or kept not in by_code:
        raise MeasureError(f"the trim run has no segment at code {tail.TOP} or {kept}")
    top, at = by_code[tail.TOP], by_code[kept]
    below = by_code.get(kept - 1)
    if below is not None:
        trip = 0.5 * (at["swing"] + below["swing"])
    elif kept == tail.TOP:
        trip = 1.05 * top["swing"]     # above the top code's swing, which never set amp_hi
    else:
        trip = 0.95 * at["swing"]      # below code 0's swing, which kept amp_hi high
    # the pull a tail step from the swing's effect on the pair's capacitance, read between the
    # kept code and the one below, where the pair is out of saturation; at the top code the
    # pair saturates and the oscillator runs several band steps lower
    if below is not None:
        df = at["f"] - below["f"]
    elif kept < tail.TOP:
        df = (top["f"] - at["f"]) / (tail.TOP - kept)
    else:
        df = 0.0
    return {"amp_sat_v": top["swing"],
            "amp_max_v": at["swing"] * tail_units(tail.TOP) / tail_units(kept)
                         * (F_TARGET / at["f"]) ** 2,
            "amp_trip_v": trip, "tail_units_fixed": TAIL_UNITS_FIXED,
            "tail_units_lsb": TAIL_UNITS_LSB, "tail_tau_s": TAIL_TAU, "osc_df_tail_hz": df,
            "osc_tail_fit": kept}


def code_frequency(env: dict, folder: Path, code: int) -> float:
    """f at vmid (Hz): vtune held at the bias cell's vmid through the filter, as the band
    search sees it (vco bench)."""
    return osc_level.measure_run(env, folder, code, osc_level.VMID)["f"]


def child_cpu() -> float:
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


# ---- ALL BLOCKS

def fit_all(env: dict, work, code: int | None = None, report: dict | None = None,
            bank: bool = True) -> dict:
    """Every block's fit at the corner of env; returns the model's parameter set (KEYS).
    code: the band code whose varactor table and gain are fitted (None: the code that the bank
    fit puts nearest 16 GHz at vmid). report, when given, receives the fit's own figures.
    bank=False (with a code) skips the bank: osc_lc0 is the code's own tank at vmid and every
    osc_ldc is 0, so the parameters hold for that code alone."""
    work = Path(work)
    t0, cpu0 = time.time(), child_cpu()
    vdd = env["vdd"]
    if not bank and code is None:
        raise MeasureError("a fit without the bank needs its code")
    held = held_back_codes(code) if bank else []
    hold = fit_hold(env, work / "hold")
    vmid = round(hold["vmid"], 4)
    table_points = sorted(set(VAR_POINTS) | {vmid})

    def osc_job(kind: str, c: int, v: float):
        # the run at vmid carries the whole divider level, for the divider's delays
        chain = kind == "table" and v == vmid
        return lambda: (kind, v, osc_run(env, work / f"{kind}_c{c:02d}_{v:.4f}", c, v, chain))

    # ---- FIRST ROUND
    # bank at vmid, varactor table when the code is given, pump, filter, detector
    jobs = [lambda c=c: ("code", c, code_frequency(env, work / f"code{c:02d}", c))
            for c in (list(FIT_CODES) + held if bank else [])]
    if code is not None:
        jobs += [osc_job("table", code, v) for v in table_points]
    trim = tail.entry(env)
    jobs += [lambda: ("trim", 0, osc_level.trim_run(env, work / "trim", trim["band"],
                                                     osc_level.rule_steps(trim["tail"])))]
    jobs += [lambda: ("pfd", 0, fit_detector(env, work / "pfd")),
             lambda: ("pump", 0, fit_pump(env, work / "pump")),
             lambda: ("filter", 0, fit_filter(env, work / "filter"))]
    found: dict = {}
    for kind, key, val in spice.run_many(jobs):
        found.setdefault(kind, {})[key] = val
    if bank:
        freqs = found["code"]
        lc0, ldc = fit_tank({c: freqs[c] for c in FIT_CODES})
        errors = held_back_errors(lc0, ldc, {c: freqs[c] for c in held})
    else:
        lc0, ldc, errors = lc_of(found["table"][vmid][0]), [0.0] * 6, {}
    if code is None:
        code = min(range(64), key=lambda c: abs(tank_frequency(lc0, ldc, c) - F_TARGET))
        found["table"] = {v: r for _, v, r in spice.run_many(
            [osc_job("table", code, v) for v in table_points])}
    runs = dict(found["table"])

    params = {"f_ref": F_REF, "n_div": N_DIV, "osc_lc0": lc0, "osc_ldc": ldc,
              "vmid": vmid, "r_hold": hold["r_hold"], "cp_code": CP_CODE}
    params.update(found["pump"][0])
    params.update(found["filter"][0])
    params.update(fit_amplitude(found["trim"][0], trim["tail"]))
    params["osc_v"], params["osc_lcv"] = varactor_table({v: r[0] for v, r in runs.items()}, (),
                                                        vmid)

    # ---- SECOND ROUND, 25 MV EITHER SIDE OF THE LOCK POINT (DR-4)
    fine = [v for v in kvco_points(lock_vtune(params, code), vmid) if v not in runs]
    runs.update({v: r for _, v, r in spice.run_many([osc_job("gain", code, v) for v in fine])})
    params["osc_v"], params["osc_lcv"] = varactor_table({v: r[0] for v, r in runs.items()}, fine,
                                                        vmid)
    v_lock = lock_vtune(params, code)

    # ---- DIVIDER
    # from the run at vmid, the one run with the whole divider level
    div, cnt, first_stage = divider_delays(runs[vmid][1], vdd)
    params["div_delay"], params["cnt_delay"] = div, cnt

    # ---- DETECTOR
    # the pump's zero crossing, with its own mismatch over the reset taken out
    det = found["pfd"][0]
    i_up = float(np.interp(vmid, params["cp_v"], params["cp_iup"]))
    i_dn = float(np.interp(vmid, params["cp_v"], params["cp_idn"]))
    phases = steady_cycles(det["phases"])
    groups = [k // STEADY for k in range(len(PHASES) - 1)]
    phase0, pulse_up, pulse_dn, switch_c = switch_line(det["phases"][1:], det["charges"][1:],
                                                       det["offsets"][1:], groups, i_up, i_dn)
    dump_c, dump_g = dump_node(det["charges"][:-1], det["dump_steps"], det["dump_integrals"])
    # the steady shares, model/pump.hpp's (3)
    pulse_scale = 1 + switch_c * F_REF / dump_g
    params.update({"pump_gain_up": pulse_up / pulse_scale, "pump_gain_dn": pulse_dn / pulse_scale,
                   "pump_switch_c": switch_c, "dump_c": dump_c, "dump_g": dump_g})
    resets = [r for ph, r in zip(phases, steady_cycles(det["resets"]))
              if abs(ph - phase0) <= PHASE_FIT]
    params["pfd_reset"] = float(np.median(resets))
    gain = 0.5 * (pulse_up + pulse_dn)
    params["pfd_skew"] = -phase0 - (i_up - i_dn) / (gain * i_up) * params["pfd_reset"]
    check_params(params)

    if report is not None and bank:
        err_code, err = worst_error(errors)
        report.update({
            "code": code, "fit_error_mhz": abs(err) / 1e6, "fit_error_code": err_code,
            "fit_flagged": sum(1 for e in errors.values() if abs(e) > FIT_TOL_MHZ * 1e6)})
        report.update({f"held_c{c:02d}_error_mhz": errors[c] / 1e6 for c in held})
    if report is not None:
        report.update({
            "f_code_vmid_ghz": tank_frequency(lc0, ldc, code) / 1e9, "vtune_lock_v": v_lock,
            "kvco_lock_mhz_per_v": model_gain(params, code, v_lock) / 1e6,
            "pfd_offset_ps": phase0 * 1e12, "div_first_stage_ps": first_stage * 1e12,
            "pump_gain_up": params["pump_gain_up"], "pump_gain_dn": params["pump_gain_dn"],
            "pump_switch_ff": switch_c * 1e15, "dump_pf": dump_c * 1e12, "dump_us": dump_g * 1e6,
            "fit_cpu_s": child_cpu() - cpu0, "fit_wall_s": time.time() - t0})
    return params


def main() -> int:
    env = spice.environment()
    work = Path(env["dir"])
    report: dict = {}
    params = fit_all(env, work / "fits", None, report)
    write_params(work / "model_params.txt", params)
    read_params(work / "model_params.txt")
    for key in KEYS:
        if key in LISTS:
            for k, val in enumerate(params[key]):
                print(spice.figure(f"{key}_{k}", val, 8))
        else:
            print(spice.figure(key, params[key], 8))
    for key, val in report.items():
        print(spice.figure(key, val))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "fits")
