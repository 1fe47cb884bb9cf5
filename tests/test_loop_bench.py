import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from benches.herz import measure  # noqa: E402

T = 2e-9


def fake_model(tmp_path, monkeypatch, text, code=0):
    exe = tmp_path / "model"
    exe.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(loop, "MODEL", exe)
    params = tmp_path / "params.txt"
    params.write_text("f_ref = 500e6\n")
    return params


def test_model_figures_are_read(tmp_path, monkeypatch):
    params = fake_model(tmp_path, monkeypatch, "lock_time_us = 63.2\nrestarts = 0")
    figs = loop.run_model(params, "search")
    assert figs["lock_time_us"] == pytest.approx(63.2)
    assert figs["restarts"] == 0


def test_model_garbled_line_fails(tmp_path, monkeypatch):
    params = fake_model(tmp_path, monkeypatch, "lock_time_us = sixty")
    with pytest.raises(measure.MeasureError):
        loop.run_model(params, "search")


def test_model_silent_fails(tmp_path, monkeypatch):
    params = fake_model(tmp_path, monkeypatch, "nothing here")
    with pytest.raises(measure.MeasureError):
        loop.run_model(params, "search")


def test_model_bad_input_fails_even_when_failure_allowed(tmp_path, monkeypatch):
    params = fake_model(tmp_path, monkeypatch, "lock_time_us = 1", code=2)
    with pytest.raises(measure.MeasureError):
        loop.run_model(params, "search", allow_fail=True)


def test_model_no_lock_keeps_figures_when_allowed(tmp_path, monkeypatch):
    params = fake_model(tmp_path, monkeypatch, "lock_time_us = 400\nlocked = 0", code=1)
    with pytest.raises(measure.MeasureError):
        loop.run_model(params, "search")
    assert loop.run_model(params, "search", allow_fail=True)["lock_time_us"] == 400


def test_need_names_the_missing_figure():
    with pytest.raises(measure.MeasureError, match="settle_ns"):
        loop.need({"lock_time_us": 1.0}, "settle_ns")


def write_replay(path, t, e):
    path.write_text("".join(f"{a:.15e} {b:.9e}\n" for a, b in zip(t, e)))


def test_agreement_reads_the_model_at_the_transistor_edges(tmp_path):
    t = 10e-9 + T * np.arange(45)
    trans = 100e-12 * np.exp(-np.arange(45) / 8)
    write_replay(tmp_path / "m.txt", np.concatenate([[t[0] - T], t]),
                 np.concatenate([[0.0], trans]))
    assert loop.agreement(t, trans, tmp_path / "m.txt", 40) == pytest.approx(0.0, abs=1e-4)
    # a model at twice the transistors' decay reads far off
    write_replay(tmp_path / "m2.txt", t, 100e-12 * np.exp(-np.arange(45) / 4))
    assert loop.agreement(t, trans, tmp_path / "m2.txt", 40) > 20


def test_agreement_fails_on_edges_that_do_not_meet(tmp_path):
    t = 10e-9 + T * np.arange(45)
    write_replay(tmp_path / "m.txt", t + 0.4 * T, np.zeros(45))
    with pytest.raises(measure.MeasureError):
        loop.agreement(t, np.linspace(1e-10, 0, 45), tmp_path / "m.txt", 40)


def test_agreement_fails_on_a_short_record(tmp_path):
    t = 10e-9 + T * np.arange(30)
    write_replay(tmp_path / "m.txt", t, np.zeros(30))
    with pytest.raises(measure.MeasureError):
        loop.agreement(t, np.linspace(1e-10, 0, 30), tmp_path / "m.txt", 40)


def test_replay_file_garbled_or_empty_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        loop.read_replay(tmp_path / "bad.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(measure.MeasureError):
        loop.read_replay(tmp_path / "empty.txt")


def test_level_scale_known_answer_and_sign():
    from benches.herz import fits
    params = fits.read_params(ROOT / "tests/cases/model_params_tt.txt")
    f_model = fits.model_frequency(params, 41, 0.6)
    slow = loop.level_scale(params, 41, {"f_hold": f_model - 6.4e6, "v_hold": 0.6})
    assert slow == pytest.approx(1 - 6.4e6 / f_model, rel=1e-12)
    assert slow < 1 < loop.level_scale(params, 41, {"f_hold": f_model + 6.4e6, "v_hold": 0.6})
    # read at the level's own vtune: 30 mV higher on the same frequency reads a slower scale
    assert loop.level_scale(params, 41, {"f_hold": f_model, "v_hold": 0.63}) < 1


def test_level_scale_refuses_a_level_far_off_the_fit():
    from benches.herz import fits
    params = fits.read_params(ROOT / "tests/cases/model_params_tt.txt")
    f_model = fits.model_frequency(params, 41, 0.6)
    with pytest.raises(measure.MeasureError, match="more than 0.5 %"):
        loop.level_scale(params, 41, {"f_hold": f_model * 1.01, "v_hold": 0.6})
