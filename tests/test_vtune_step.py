import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "vtune_step.sp"
F0 = 16.5e9
T_STEP = 6e-9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def measurement() -> str:
    """The deck's own measurement: its control section from the tank's difference on."""
    text = DECK.read_text()
    start = text.index("let vd = v(tp) - v(tn)")
    return text[start:text.index(".endc", start)]


def run(tmp_path: Path, tank: str) -> dict[str, float]:
    deck = ("vtune_step measurement on a synthetic tank\n"
            f"btp tp 0 v = {tank}\n"
            "rtp tp 0 1k\n"
            "vtn tn 0 dc 0\n"
            ".control\n"
            "tran 1.25p 20n 0 1.25p\n" + measurement() + ".endc\n.end\n")
    (tmp_path / "t.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120).stdout
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(vtune_\w+) = (\S+)$", out, re.M)}


def chirp(df: float, share: float, tau: float) -> str:
    """0.3 V of tank at F0 whose frequency steps by df at T_STEP, a share of it arriving with
    time constant tau."""
    t = f"(time-{T_STEP:g})"
    phase = (f"{F0:g}*time + {df:g}*({t} - {share:g}*{tau:g}*(1-exp(-{t}/{tau:g})))"
             f"*u({t})")
    return f"0.3*sin(2*pi*({phase}))"


def expected(df: float, share: float, tau: float, after: float) -> float:
    """Mean frequency change over the 0.5 ns window centred `after` the step (MHz)."""
    a, b = after - 0.25e-9, after + 0.25e-9
    lagged = share * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)
    return df * (1 - lagged) / 1e6


@pytest.mark.parametrize("df", [15e6, -9e6])
def test_step_and_lag(tmp_path, df):
    share, tau = 0.2, 4e-9
    fig = run(tmp_path, chirp(df, share, tau))
    d1 = expected(df, share, tau, 1e-9)
    d10 = expected(df, share, tau, 10e-9)
    assert fig["vtune_f0_ghz"] == pytest.approx(F0 / 1e9, abs=1e-4)
    assert fig["vtune_drift_mhz"] == pytest.approx(0, abs=0.05)
    assert fig["vtune_df_1ns_mhz"] == pytest.approx(d1, abs=0.05)
    assert fig["vtune_df_10ns_mhz"] == pytest.approx(d10, abs=0.05)
    assert fig["vtune_lag_pct"] == pytest.approx(100 * (1 - d1 / d10), abs=0.5)


def test_no_lag(tmp_path):
    fig = run(tmp_path, chirp(12e6, 0, 4e-9))
    assert fig["vtune_df_1ns_mhz"] == pytest.approx(12, abs=0.05)
    assert fig["vtune_lag_pct"] == pytest.approx(0, abs=0.5)


def test_dead_tank_prints_nothing(tmp_path):
    assert run(tmp_path, "0.3") == {}


def test_tank_that_stops_prints_nothing(tmp_path):
    assert run(tmp_path, f"0.3*sin(2*pi*{F0:g}*time)*u(8n-time)") == {}
