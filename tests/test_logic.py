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
    assert fig["code"] == 36 and fig["cal_fail"] == 0 and fig["failures"] == 0
    assert proc.stdout.split() == ["failures", "=", "0", "code", "=", "36", "cal_fail", "=", "0"]


@pytest.mark.parametrize("table", ["tests/cases/band_garbled.txt", "tests/cases/no_such_table.txt"])
def test_bad_table_fails(bench, table):
    proc = run(bench, f"+table={table}", "+quiet")
    assert proc.returncode != 0
    assert "code =" not in proc.stdout


def read_table(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            code, f = line.split()
            table[int(code)] = f
    return table


def test_partial_table_asks_for_the_codes_the_search_visits(bench, tmp_path):
    """+partial: the bench names each code the search sets that the table lacks; filled in one
    at a time, it ends on the code the complete table gives, having asked for few codes."""
    full = read_table(ROOT / "tests/cases/band_typical.txt")
    want = figures(run(bench, "+table=tests/cases/band_typical.txt", "+quiet").stdout)["code"]
    part = tmp_path / "part.txt"
    have = {}
    for _ in range(65):
        part.write_text("".join(f"{c} {f}\n" for c, f in sorted(have.items())))
        proc = run(bench, f"+table={part}", "+partial", "+quiet")
        assert proc.returncode == 0, proc.stdout[-1000:] + proc.stderr[-1000:]
        fig = figures(proc.stdout)
        if "need" in fig:
            need = int(fig["need"])
            assert need not in have and 0 <= need <= 63
            have[need] = full[need]
            continue
        assert fig["code"] == want and fig["cal_fail"] == 0 and fig["failures"] == 0
        break
    else:
        pytest.fail("the search never ended")
    assert len(have) <= 10          # the start-up code, six decisions, the 7th window's code


def test_partial_table_still_rejects_garbage(bench):
    proc = run(bench, "+table=tests/cases/band_garbled.txt", "+partial", "+quiet")
    assert proc.returncode != 0
    assert "code =" not in proc.stdout and "need =" not in proc.stdout


def test_loop_bench_reads_the_search(bench, tmp_path):
    """The loop bench's reader of the search: a code it lacks, the code it ends on, a failed
    check, and a garbled table, which must fail."""
    import sys
    sys.path.insert(0, str(ROOT))
    from benches import loop
    from benches.herz.measure import MeasureError
    part = tmp_path / "part.txt"
    part.write_text("32 16.2\n")
    assert loop.run_search(bench, part, tmp_path) == ("need", 0)
    assert loop.run_search(bench, ROOT / "tests/cases/band_exact.txt", tmp_path) == ("code", 36)
    with pytest.raises(MeasureError, match="cal_fail"):
        loop.run_search(bench, ROOT / "tests/cases/band_above.txt", tmp_path)
    with pytest.raises(MeasureError, match="run failed"):
        loop.run_search(bench, ROOT / "tests/cases/band_garbled.txt", tmp_path)
