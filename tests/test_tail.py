import pytest

from benches.herz import tail
from benches.herz.measure import MeasureError


def readings(fall_at):
    """amp_hi stepping down from TOP, low from code fall_at on."""
    return [code > fall_at for code in range(tail.TOP, -1, -1)]


def test_kept_is_one_above_the_fall():
    assert tail.kept(readings(6)) == 7
    assert tail.kept(readings(9)) == 10


def test_kept_at_the_ends():
    assert tail.kept([False] + [True] * tail.TOP) == tail.TOP
    assert tail.kept([True] * (tail.TOP + 1)) == 0


def test_readings_after_the_fall_do_not_count():
    r = readings(6)
    r[-1] = True
    assert tail.kept(r) == 7


def test_short_or_empty_readings_fail():
    with pytest.raises(MeasureError):
        tail.kept([])
    with pytest.raises(MeasureError):
        tail.kept([True] * 5)


def test_missing_entry_fails(monkeypatch):
    monkeypatch.setattr(tail, "CODE", {"tt": {27.0: {"coarse": 3, "band": 24, "tail": 6}}})
    assert tail.entry({"corner": "tt", "temp": 27.0}) == {"coarse": 3, "band": 24, "tail": 6}
    assert tail.code_at({"corner": "tt", "temp": 105.0}, 27) == 6
    with pytest.raises(MeasureError):
        tail.entry({"corner": "tt", "temp": 105.0})
    with pytest.raises(MeasureError):
        tail.entry({"corner": "nokit", "temp": 27.0})


def test_bits_follow_the_code():
    txt = tail.bits(5)
    assert "vlg_t0 lg_t0 0 {vdd}" in txt and "vlg_t1 lg_t1 0 0" in txt
    assert "vlg_t2 lg_t2 0 {vdd}" in txt and "vlg_t3 lg_t3 0 0" in txt
    with pytest.raises(ValueError):
        tail.bits(16)
    wave = tail.bits(pwl=[(0, 15), (1e-9, 8)])
    assert wave.count("PWL(") == 4


def segments(highs):
    return [{"code": c, "high": h} for c, h in highs]


def test_rule_steps_and_errors():
    from benches.herz import osc_level
    assert osc_level.rule_steps(7) == [7, 6]
    assert osc_level.rule_steps(0) == [0]
    assert osc_level.rule_steps(tail.TOP) == []
    assert osc_level.rule_errors(7, segments([(15, True), (7, True), (6, False)])) == 0
    # the detector falls one code early or late: each is a disagreement
    assert osc_level.rule_errors(7, segments([(15, True), (7, False), (6, False)])) == 1
    assert osc_level.rule_errors(7, segments([(15, True), (7, True), (6, True)])) == 1
    assert osc_level.rule_errors(tail.TOP, segments([(15, False)])) == 0
    assert osc_level.rule_errors(tail.TOP, segments([(15, True)])) == 1
    assert osc_level.rule_errors(0, segments([(15, True), (0, True)])) == 0
    with pytest.raises(MeasureError):
        osc_level.rule_errors(7, segments([(15, True), (7, True)]))


def test_search_code_is_lifted_and_clamped():
    assert tail.search_code(1) == 3
    assert tail.search_code(0) == 2
    assert tail.search_code(14) == tail.TOP
    assert tail.search_code(tail.TOP) == tail.TOP


def test_detector_is_off_but_in_the_trims():
    from benches.herz import osc_level
    env = {"corner": "tt", "temp": 27.0, "vdd": 1.2, "vcc": 1.5, "header": "h", "netlist": "n"}
    lock = osc_level.deck(env, 32, osc_level.VMID, 2e-9, tail_code=3)
    trim = osc_level.deck(env, 32, osc_level.VMID, 2e-9, tail_code=3, detector=True)
    assert "vlg_amp_en lg_amp_en 0 0\n" in lock
    assert "vlg_amp_en lg_amp_en 0 {vdd}\n" in trim
    assert " t0 t1 t2 t3 amp_en amp_hi vcc vdd 0 vco" in lock
