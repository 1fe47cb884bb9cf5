#!/usr/bin/env python3
"""Write doc/sizing.md from the sizing sweeps at typical.

Reads the data files that the benches gmid_nmos, gmid_pmos and ftic_npn write into their run
folders (build/signoff/herzlock.sim.BENCH/spec/BENCH/tt/) and writes the tables that the cells
cite: gm/ID, fT, gm*ro and |VGS| against ID/W for each length of sg13_lv_nmos and
sg13_lv_pmos, and VBE, beta and fT against IC for npn13G2 (Nx = 1 and 4).

Every file is checked before any table is written: a missing file, a wrong header, a
non-number, a non-monotonic sweep or a gm/ID that disagrees with d ln(ID)/dVGS of the same
file (a unit or factor slip) stops the script with a message and exit status 1, and the old
doc/sizing.md is left as it was.
"""

import argparse
import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
LENGTHS = [("l013", "0.13"), ("l025", "0.25"), ("l050", "0.5"), ("l100", "1.0")]
IDW_ROWS = [0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0]           # uA/um
IC_ROWS = [1e-6, 2e-6, 5e-6, 1e-5, 2e-5, 5e-5, 1e-4, 2e-4, 5e-4, 1e-3, 2e-3, 5e-3, 1e-2]
EMITTER_UM2 = 0.96 * 0.12                                     # one npn13G2 emitter
NPN_HEADER = ["ic_a", "jc_ma_um2", "vbe_v", "beta", "ft_ghz"]
VT_27C = 0.025852                                             # kT/q at 27 C, V
GMID_TOL = 0.10                                               # model gm/ID vs d ln(ID)/dVGS


class DataError(Exception):
    """A data file is missing or does not hold what its bench writes."""


def run_file(build, bench, name):
    return os.path.join(build, "herzlock.sim." + bench, "spec", bench, "tt", name)


def read_columns(path, header=None):
    """Whitespace table with a header line of names; returns {name: [float]}."""
    if not os.path.isfile(path):
        raise DataError("missing data file %s (run its bench at tt first)" % path)
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 6:
        raise DataError("%s: only %d lines, expected a header and a sweep" % (path, len(lines)))
    names = lines[0]
    if header is not None and names != header:
        raise DataError("%s: header %s, expected %s" % (path, names, header))
    cols = {n: [] for n in names}
    for i, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise DataError("%s line %d: %d fields, expected %d" % (path, i, len(row), len(names)))
        for n, v in zip(names, row):
            try:
                x = float(v)
            except ValueError:
                raise DataError("%s line %d: %r is not a number" % (path, i, v))
            if not math.isfinite(x):
                raise DataError("%s line %d: %s is not finite" % (path, i, v))
            cols[n].append(x)
    return cols


def interp(xs, ys, x):
    """Linear interpolation on increasing xs; None outside the data."""
    if x < xs[0] or x > xs[-1]:
        return None
    for i in range(1, len(xs)):
        if xs[i] >= x:
            t = (x - xs[i - 1]) / (xs[i] - xs[i - 1]) if xs[i] > xs[i - 1] else 0.0
            return ys[i - 1] + t * (ys[i] - ys[i - 1])
    return None


def load_mos(path):
    """Returns {lkey: dict(idw, gmid, ft, gmro, vgs)} on the rising part of each sweep."""
    need = ["vgs_v"] + ["%s_%s" % (q, k) for k, _ in LENGTHS for q in ("idw", "gmid", "ft", "gmro")]
    cols = read_columns(path)
    for n in need:
        if n not in cols:
            raise DataError("%s: column %s missing" % (path, n))
    vgs = cols["vgs_v"]
    if any(b <= a for a, b in zip(vgs, vgs[1:])):
        raise DataError("%s: |VGS| is not strictly increasing" % path)
    out = {}
    for k, lum in LENGTHS:
        idw, gmid, ft, gmro = (cols["%s_%s" % (q, k)] for q in ("idw", "gmid", "ft", "gmro"))
        # keep the points from 1 nA/um upwards, where ID rises with VGS
        keep = [i for i in range(len(vgs)) if idw[i] >= 1e-3]
        if len(keep) < 10:
            raise DataError("%s: L = %s um has fewer than 10 points above 1 nA/um" % (path, lum))
        for a, b in zip(keep, keep[1:]):
            if idw[b] <= idw[a]:
                raise DataError("%s: ID/W of L = %s um falls at |VGS| = %.3f V" % (path, lum, vgs[b]))
        for i in keep:
            if gmid[i] <= 0 or ft[i] <= 0 or gmro[i] <= 0:
                raise DataError("%s: L = %s um has a non-positive value at |VGS| = %.3f V"
                                % (path, lum, vgs[i]))
            if gmid[i] > 1.0 / VT_27C:
                raise DataError("%s: L = %s um gm/ID = %.1f /V above q/kT at |VGS| = %.3f V"
                                % (path, lum, gmid[i], vgs[i]))
        # the model's gm/ID must equal d ln(ID)/dVGS of the same file (catches a scale slip)
        for a, i, b in zip(keep, keep[1:], keep[2:]):
            if not 0.1 <= idw[i] <= 300.0:
                continue
            slope = (math.log(idw[b]) - math.log(idw[a])) / (vgs[b] - vgs[a])
            if abs(gmid[i] - slope) > GMID_TOL * slope:
                raise DataError("%s: L = %s um gm/ID = %.3g /V but d ln(ID)/dVGS = %.3g /V "
                                "at |VGS| = %.3f V" % (path, lum, gmid[i], slope, vgs[i]))
        lx = [math.log(idw[i]) for i in keep]
        pick = lambda ys: [ys[i] for i in keep]
        out[k] = dict(lx=lx, gmid=pick(gmid), ft=pick(ft), gmro=pick(gmro), vgs=pick(vgs))
    return out


def load_npn(path, nx):
    cols = read_columns(path, NPN_HEADER)
    ic, vbe, beta, ft, jc = (cols[n] for n in ("ic_a", "vbe_v", "beta", "ft_ghz", "jc_ma_um2"))
    if any(b <= a for a, b in zip(ic, ic[1:])):
        raise DataError("%s: IC is not strictly increasing" % path)
    if any(b <= a for a, b in zip(vbe, vbe[1:])):
        raise DataError("%s: VBE does not rise with IC" % path)
    if min(beta) <= 0 or min(ft) <= 0 or min(ic) <= 0:
        raise DataError("%s: a non-positive IC, beta or fT" % path)
    for i in range(len(ic)):
        if abs(jc[i] - ic[i] * 1e3 / (nx * EMITTER_UM2)) > 0.01 * jc[i]:
            raise DataError("%s line %d: JC does not match IC over %d emitters" % (path, i + 2, nx))
    # at low current VBE must rise by kT/q per e-fold of IC (ideal diode, n = 1 to 1.1)
    n_low = (vbe[2] - vbe[0]) / (math.log(ic[2]) - math.log(ic[0])) / VT_27C
    if not 0.95 <= n_low <= 1.15:
        raise DataError("%s: low-current dVBE/dln(IC) = %.2f kT/q, expected about 1"
                        % (path, n_low))
    return dict(lx=[math.log(x) for x in ic], ic=ic, vbe=vbe, beta=beta, ft=ft)


def fmt3(v):
    return "–" if v is None else ("%.3g" % v)


def mos_tables(title, data):
    lines = ["## %s (W = 10 um, ng = 4, |VDS| = 0.6 V, 27 C)" % title, "",
             "gm/ID (1/V) against ID/W:", "",
             "| ID/W (uA/um) | " + " | ".join("L = %s um" % l for _, l in LENGTHS) + " |",
             "|---:|" + "---:|" * len(LENGTHS)]
    for x in IDW_ROWS:
        cells = [fmt3(interp(data[k]["lx"], data[k]["gmid"], math.log(x))) for k, _ in LENGTHS]
        lines.append("| %g | %s |" % (x, " | ".join(cells)))
    lines += ["", "fT (GHz) / gm·ro / |VGS| (V) against ID/W:", "",
              "| ID/W (uA/um) | " + " | ".join("L = %s um" % l for _, l in LENGTHS) + " |",
              "|---:|" + "---:|" * len(LENGTHS)]
    for x in IDW_ROWS:
        cells = []
        for k, _ in LENGTHS:
            d, lx = data[k], math.log(x)
            ft, gr, vg = (interp(d["lx"], d[q], lx) for q in ("ft", "gmro", "vgs"))
            cells.append("–" if ft is None else "%.3g / %.0f / %.2f" % (ft, gr, vg))
        lines.append("| %g | %s |" % (x, " | ".join(cells)))
    return lines + [""]


def npn_table(n1, n4):
    lines = ["## npn13G2 (VCE = 0.8 V, 27 C, self-heating on)", "",
             "One emitter is 0.96 um × 0.12 um = %.4f um². JC is per emitter area." % EMITTER_UM2,
             "", "| IC per transistor | Nx=1 JC (mA/um²) | VBE (V) | beta | fT (GHz) "
             "| Nx=4 JC (mA/um²) | VBE (V) | beta | fT (GHz) |",
             "|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for ic in IC_ROWS:
        row = ["%g uA" % (ic * 1e6) if ic < 1e-3 else "%g mA" % (ic * 1e3)]
        for d, nx in ((n1, 1), (n4, 4)):
            lx = math.log(ic)
            v, b, f = (interp(d["lx"], d[q], lx) for q in ("vbe", "beta", "ft"))
            jc = ic * 1e3 / (nx * EMITTER_UM2)
            row += ["–"] * 4 if v is None else ["%.3g" % jc, "%.3f" % v, "%.0f" % b, "%.3g" % f]
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    for d, nx in ((n1, 1), (n4, 4)):
        i = max(range(len(d["ft"])), key=lambda j: d["ft"][j])
        lines.append("- Peak fT, Nx = %d: %.0f GHz at IC = %.2f mA (JC = %.1f mA/um², VBE = %.3f V; "
                     "grid 8 points a decade)." % (nx, d["ft"][i], d["ic"][i] * 1e3,
                                                   d["ic"][i] * 1e3 / (nx * EMITTER_UM2), d["vbe"][i]))
    return lines + [""]


def build_doc(build):
    nmos = load_mos(run_file(build, "gmid_nmos", "gmid_nmos.dat"))
    pmos = load_mos(run_file(build, "gmid_pmos", "gmid_pmos.dat"))
    n1 = load_npn(run_file(build, "ftic_npn", "ftic_npn_nx1.dat"), 1)
    n4 = load_npn(run_file(build, "ftic_npn", "ftic_npn_nx4.dat"), 4)
    lines = ["# herzlock sizing tables", "",
             "Generated by benches/sizing/tables.py from `make sizing`; do not edit.", "",
             "Typical corner (tt, 27 C). MOS: gm, gds and Cgg are the PSP model's operating-point "
             "values; fT = gm / (2π Cgg). npn13G2: fT = f / Im(1/h21) at 50 MHz. A dash: outside "
             "the sweep.", ""]
    lines += mos_tables("sg13_lv_nmos", nmos)
    lines += mos_tables("sg13_lv_pmos", pmos)
    lines += npn_table(n1, n4)
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                    help="signoff's build folder holding the sizing run folders")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "sizing.md"))
    args = ap.parse_args(argv)
    try:
        text = build_doc(args.build)
    except DataError as e:
        print("tables.py: %s; doc not written" % e, file=sys.stderr)
        return 1
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)
    print("tables.py: wrote %s" % args.out, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
