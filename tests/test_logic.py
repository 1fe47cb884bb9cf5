"""The band search's self-checking bench in Icarus, run from pytest.

The bench (tb/tb_band_search.sv) runs every case in tests/cases/band_*.txt and prints
`failures = N`; a garbled or missing table must stop it with a non-zero exit."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build/logic/tb_band_search.vvp"


@pytest.fixture(scope="module")
def bench():
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    VVP.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(VVP), "-s", "tb_band_search",
                    *rtl, str(ROOT / "tb/tb_band_search.sv")], check=True, cwd=ROOT)
    return VVP


def run(vvp, *args):
    return subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True,
                          cwd=ROOT, timeout=300)


def figures(text):
    out = {}
    for line in text.splitlines():
        key, sep, val = line.partition("=")
        if sep and key.strip().isidentifier():
            try:
                out[key.strip()] = float(val)
            except ValueError:
                pass
    return out


def test_every_case_passes(bench):
    proc = run(bench)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    fig = figures(proc.stdout)
    assert fig.get("failures") == 0
    assert fig.get("unreachable_flagged", 0) >= 1
    assert fig.get("reset_unknowns") == 0


def test_loop_mode_prints_code(bench):
    proc = run(bench, "+table=tests/cases/band_exact.txt", "+quiet")
    assert proc.returncode == 0
    fig = figures(proc.stdout)
    assert fig["code"] == 36 and fig["cal_fail"] == 0


@pytest.mark.parametrize("table", ["tests/cases/band_garbled.txt", "tests/cases/no_such_table.txt"])
def test_bad_table_fails(bench, table):
    proc = run(bench, f"+table={table}", "+quiet")
    assert proc.returncode != 0
    assert "code =" not in proc.stdout
