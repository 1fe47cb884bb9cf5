"""The logic's Icarus benches, run from pytest: the search bench (tb/tb_band_search.sv), the
reset test (tb/tb_reset.sv) and the counter bench (tb/tb_freq_count.sv). Planted slips are
patches on a copy of rtl/ in a temporary folder."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/logic"
VVP = BUILD / "tb_band_search.vvp"
CASES = ["typical", "exact", "lowside", "top", "bottom", "deadtop", "above", "below", "dead",
         "tie", "atthr", "overthr", "override", "writes", "lockloss"]


def rtl_files(folder=ROOT / "rtl"):
    return sorted(str(p) for p in Path(folder).glob("*.sv"))


def compile_bench(top, out, rtl):
    out.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), "-s", top, *rtl,
                    str(ROOT / f"tb/{top}.sv")], check=True, cwd=ROOT)
    return out


def planted(tmp_path, filename, old, new, what):
    """rtl/ copied to tmp_path with one deliberate slip in filename; returns its files."""
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    path = folder / filename
    text = path.read_text()
    assert text.count(old) == 1, f"{filename}: the line to plant the slip on is not unique"
    path.write_text(f"// deliberate test bug (tests/test_logic.py): {what}\n" + text.replace(old, new))
    return rtl_files(folder)


@pytest.fixture(scope="module")
def bench():
    return compile_bench("tb_band_search", VVP, rtl_files())


def run(vvp, *args, timeout=300):
    return subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True,
                          cwd=ROOT, timeout=timeout)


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


# ---- the search bench's suite and its loop mode

def test_every_case_passes(bench):
    proc = run(bench)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    fig = figures(proc.stdout)
    assert fig.get("failures") == 0
    assert fig.get("unreachable_flagged") == 2
    assert fig.get("reset_unknowns") == 0
    verdicts = dict(re.findall(r"^case (\S+) .* : (\S+)", proc.stdout, re.M))
    assert sorted(verdicts) == sorted(CASES)
    assert set(verdicts.values()) == {"pass"}


def test_loop_mode_prints_code(bench):
    proc = run(bench, "+table=tests/cases/band_exact.txt", "+quiet")
    assert proc.returncode == 0
    fig = figures(proc.stdout)
    assert fig["code"] == 36 and fig["cal_fail"] == 0 and fig["failures"] == 0
    assert proc.stdout.split() == ["failures", "=", "0", "code", "=", "36", "cal_fail", "=", "0"]


@pytest.mark.parametrize("table, code, cal_fail", [("tie", 30, 0), ("atthr", 31, 0),
                                                   ("overthr", 31, 1)])
def test_search_rule_tables(bench, table, code, cal_fail):
    """DR-20: a tie goes to the lower code, an error equal to the threshold passes, one count
    over restarts and fails."""
    proc = run(bench, f"+table=tests/cases/band_{table}.txt", "+quiet")
    assert proc.returncode == 0
    fig = figures(proc.stdout)
    assert (fig["failures"], fig["code"], fig["cal_fail"]) == (0, code, cal_fail)


def test_tables_come_from_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tests/cases/make_band_tables.py"), str(tmp_path)],
                   check=True)
    made = sorted(p.name for p in tmp_path.glob("band_*.txt"))
    assert "band_tie.txt" in made and "band_overthr.txt" in made
    for name in made:
        assert (tmp_path / name).read_text() == (ROOT / "tests/cases" / name).read_text(), name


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


# ---- the bench's reference model against planted slips (DR-20, DR-27)

SEARCH_SLIPS = {
    "tie to the higher code": ("band_search.sv", "(err == best_err && band < best_code)",
                               "(err == best_err && band > best_code)", "band_tie.txt"),
    "later code wins a tie": ("band_search.sv",
                              "if (err < best_err || (err == best_err && band < best_code))",
                              "if (err <= best_err)", "band_tie.txt"),
    "bit kept on M >= P": ("band_search.sv", "assign above     = (fc_m > fc_p);",
                           "assign above     = (fc_m >= fc_p);", "band_exact.txt"),
    "strict threshold": ("band_search.sv", "if (best_err <= {{(PW-8){1'b0}}, thr_s})",
                         "if (best_err < {{(PW-8){1'b0}}, thr_s})", "band_atthr.txt"),
}


@pytest.mark.parametrize("slip", sorted(SEARCH_SLIPS))
def test_reference_model_catches_search_slip(tmp_path, slip):
    filename, old, new, table = SEARCH_SLIPS[slip]
    vvp = compile_bench("tb_band_search", tmp_path / "tb.vvp",
                        planted(tmp_path, filename, old, new, slip))
    proc = run(vvp, f"+table=tests/cases/{table}", "+quiet")
    assert proc.returncode == 0
    assert figures(proc.stdout)["failures"] > 0


LATCH_SLIPS = {
    "search threshold read live": ("band_search.sv", "if (best_err <= {{(PW-8){1'b0}}, thr_s})",
                                   "if (best_err <= {{(PW-8){1'b0}}, thr})"),
    "lock tolerance read live": ("lock_detect.sv",
                                 "assign in_tol   = (err <= {{(PW-8){1'b0}}, tol_w});",
                                 "assign in_tol   = (err <= {{(PW-8){1'b0}}, tol});"),
}


@pytest.mark.parametrize("slip", sorted(LATCH_SLIPS))
def test_writes_case_catches_live_values(tmp_path, slip):
    vvp = compile_bench("tb_band_search", tmp_path / "tb.vvp",
                        planted(tmp_path, *LATCH_SLIPS[slip], slip))
    proc = run(vvp)
    assert proc.returncode == 0
    assert re.search(r"^case writes .* : FAIL", proc.stdout, re.M)
    assert figures(proc.stdout)["failures"] > 0


TRIM_SLIPS = {
    "no step back up": ("seq.sv", "assign kept   = (!amp_hi && tail != 4'd15) ? tail + 1'b1 : tail;",
                        "assign kept   = tail;"),
    "trim blind to amp_hi": ("seq.sv", "if (amp_hi && tail != 4'd0) begin", "if (tail != 4'd0) begin"),
    "no coarse trim": ("seq.sv", "coarse <= 1'b1;\n              state  <= Q_TRIM;",
                       "search_start <= 1'b1;\n              state  <= Q_SEARCH;"),
    "fine trim from the coarse code": ("seq.sv", "tail  <= 4'd15;\n", ""),
    "search at the coarse code without the lift": ("seq.sv", "tail         <= lifted > 5'd15 ? 4'd15 : lifted[3:0];",
                                                   "tail         <= kept;"),
}


@pytest.mark.parametrize("slip", sorted(TRIM_SLIPS))
def test_search_bench_catches_trim_slip(tmp_path, slip):
    """The tail codes the coarse and fine trims keep (DR-34, DR-36)."""
    vvp = compile_bench("tb_band_search", tmp_path / "tb.vvp",
                        planted(tmp_path, *TRIM_SLIPS[slip], slip))
    proc = run(vvp)
    assert proc.returncode == 0
    assert figures(proc.stdout)["failures"] > 0


def test_search_bench_catches_detector_left_on(tmp_path):
    """amp_en falls when the fine trim ends and stays low in the check window and lock."""
    rtl = planted(tmp_path, "seq.sv", "tail        <= kept;\n                amp_en      <= 1'b0;\n",
                  "tail        <= kept;\n", "detector left on in lock")
    proc = run(compile_bench("tb_band_search", tmp_path / "tb.vvp", rtl))
    assert proc.returncode == 0
    assert figures(proc.stdout)["failures"] > 0
    assert re.search(r"^case typical .* : FAIL.* amp_en", proc.stdout, re.M)


# ---- reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    vvp = compile_bench("tb_reset", BUILD / "tb_reset.vvp", rtl_files())
    proc = run(vvp)
    assert proc.returncode == 0, proc.stderr[-2000:]
    fig = figures(proc.stdout)
    assert fig["reset_unknowns"] == 0 and fig["reset_cal_done"] == 2


def test_reset_test_sees_a_register_without_reset(tmp_path):
    rtl = planted(tmp_path, "lock_detect.sv", "      lol      <= 1'b0;\n", "",
                  "lol left without reset")
    proc = run(compile_bench("tb_reset", tmp_path / "tb_reset.vvp", rtl))
    assert proc.returncode == 0
    assert figures(proc.stdout)["reset_unknowns"] > 0


# ---- counter bench

def freq_count_bench(out, rtl_folder=ROOT / "rtl"):
    return compile_bench("tb_freq_count", out, [str(Path(rtl_folder) / "freq_count.sv")])


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_counter_survives_cnt_clk_stopping(seed):
    proc = run(freq_count_bench(BUILD / "tb_freq_count.vvp"), f"+seed={seed}")
    assert proc.returncode == 0
    fig = figures(proc.stdout)
    assert fig["failures"] == 0 and fig["windows"] == 600
    assert 100 < fig["timeouts"] < 500        # both kinds of window were drawn


def test_counter_bench_sees_a_stale_count(tmp_path):
    planted(tmp_path, "freq_count.sv", "S_REQ: if (req_s2 && req_low) begin",
            "S_REQ: if (req_s2) begin", "a request left from a timed-out window is taken")
    proc = run(freq_count_bench(tmp_path / "tb_freq_count.vvp", tmp_path / "rtl"))
    assert proc.returncode == 0
    assert figures(proc.stdout)["failures"] > 0
