#!/usr/bin/env python3
"""Write the band tables that tb/tb_band_search.sv reads (tests/cases/band_*.txt).

A table gives the oscillator frequency f(code) in GHz at vtune = vmid for codes 0..63, one line
`code f_ghz` each; lines starting with # are comments. The shape is that of an LC tank with a
binary bank: f = f0 / sqrt(1 + dC(code) / C0), where the bank's capacitance grows by bit weights
1, 2, 4, ... 32 units, each with a small fixed weight error (so that the steps are uneven, as
mismatch makes them, while f stays monotonic). The typical shape spans 18.2 GHz at 000000 to
14.8 GHz at 111111, the coarse range of the architecture's band plan. The other tables scale
that shape so that 16 GHz lands where each case needs it.

Usage: python3 tests/cases/make_band_tables.py [OUTDIR]   (default: the folder of this script)
"""
import math
import os
import sys

F_TOP = 18.2          # GHz at code 000000 (band plan, typical)
F_BOTTOM = 14.8       # GHz at code 111111
# fixed relative errors of the six bit weights, LSB first (mismatch of a few per cent)
BIT_ERR = [+0.03, -0.02, +0.015, -0.01, +0.008, -0.005]


def shape():
    """f(code) for the typical bank, GHz."""
    weights = [(1 << b) * (1.0 + BIT_ERR[b]) for b in range(6)]
    full = sum(weights)
    ratio = (F_TOP / F_BOTTOM) ** 2 - 1.0    # dC(63) / C0
    out = []
    for code in range(64):
        units = sum(w for b, w in enumerate(weights) if code >> b & 1)
        out.append(F_TOP / math.sqrt(1.0 + ratio * units / full))
    return out


def nearest(f, target=16.0):
    return min(range(64), key=lambda c: abs(f[c] - target))


def split_shape(base, split, count_hi, count_lo, p=1024):
    """The shape scaled to count_hi at code split and to count_lo at code split + 1."""
    k_hi = 16.0 * count_hi / p / base[split]
    k_lo = 16.0 * count_lo / p / base[split + 1]
    out = [fc * (k_hi if c <= split else k_lo) for c, fc in enumerate(base)]
    assert all(out[c] > out[c + 1] for c in range(63)), "split shape must fall as the code rises"
    return out


def write(outdir, name, how, f, fmt="{:.6f}"):
    path = os.path.join(outdir, name)
    with open(path, "w") as fh:
        fh.write("# made by tests/cases/make_band_tables.py: " + how + "\n")
        fh.write("# code f_ghz (oscillator frequency at vtune = vmid)\n")
        for code, fc in enumerate(f):
            fh.write("{} {}\n".format(code, fmt.format(fc)))
    return path


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    base = shape()
    for c in range(63):
        assert base[c] > base[c + 1], "shape must fall as the code rises"

    write(outdir, "band_typical.txt",
          "typical LC bank shape, 18.2 GHz at 000000 to 14.8 GHz at 111111, 16 GHz inside", base)

    c16 = nearest(base)
    k = 16.0 / base[c16]
    write(outdir, "band_exact.txt",
          "typical shape scaled so that code {} is exactly 16.000000 GHz (DR-9: M = P)".format(c16),
          [fc * k for fc in base])

    # the best code lies below 16 GHz, one code above the search's final code: the least error
    # is found in window 6 between two measurements of a worse code (windows 4 and 7)
    k = 15.995 / base[c16 + 1]
    write(outdir, "band_lowside.txt",
          "typical shape scaled to 15.995 GHz at code {}: best code just below 16 GHz".format(c16 + 1),
          [fc * k for fc in base])

    k = 16.010 / base[0]
    write(outdir, "band_top.txt",
          "typical shape scaled to 16.010 GHz at 000000: target in band 000000", [fc * k for fc in base])

    k = 15.990 / base[63]
    write(outdir, "band_bottom.txt",
          "typical shape scaled to 15.990 GHz at 111111: target in band 111111", [fc * k for fc in base])

    # outside the bank by 80 MHz = 5.12 counts: even a +-1 count window error leaves > 4 counts
    k = 15.920 / base[0]
    write(outdir, "band_above.txt",
          "typical shape scaled to 15.920 GHz at 000000: target above the top band, cal_fail",
          [fc * k for fc in base])

    k = 16.080 / base[63]
    write(outdir, "band_below.txt",
          "typical shape scaled to 16.080 GHz at 111111: target below the bottom band, cal_fail",
          [fc * k for fc in base])

    write(outdir, "band_dead.txt",
          "every code 0 GHz: the oscillator never starts, cnt_clk dead (DR-11), cal_fail",
          [0.0] * 64)

    write(outdir, "band_deadtop.txt",
          "typical shape, but 0 GHz (no start-up) at codes 48 and above: trials there time out",
          [fc if c < 48 else 0.0 for c, fc in enumerate(base)])

    # DR-20: the search's own rules. Codes up to `split` keep the typical shape scaled so that
    # code `split` gives count P + e_hi; codes above it, scaled so that code split + 1 gives
    # P - e_lo, as a bank whose step there is too large would. Each count sits 0.002 above an
    # integer, so the window gives that integer unless an edge falls within 0.2 % of a period.
    write(outdir, "band_tie.txt",
          "codes 30 and 31 both 3 counts off (+3, -3): the tie goes to the lower code, 30",
          split_shape(base, 30, 1027.002, 1021.002))
    write(outdir, "band_atthr.txt",
          "code 31 4 counts high (the threshold), code 32 below by more: cal_done on 31, no restart",
          split_shape(base, 31, 1028.002, 1016.502))
    write(outdir, "band_overthr.txt",
          "code 31 5 counts high (one over the threshold), code 32 below by more: restart, cal_fail",
          split_shape(base, 31, 1029.002, 1016.502))

    # negative input: must make the bench stop with a clear message and a non-zero exit
    path = write(outdir, "band_garbled.txt",
                 "typical shape with line of code 17 garbled (negative test: the bench must refuse it)",
                 base)
    with open(path) as fh:
        lines = fh.readlines()
    lines = [("17 16.2x5\n" if ln.startswith("17 ") else ln) for ln in lines]
    with open(path, "w") as fh:
        fh.writelines(lines)


if __name__ == "__main__":
    main()
