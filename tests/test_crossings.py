"""Tests of the verdicts of the crossings table."""

from energy import crossings

ROWS = [
    ("phase margin", "°", lambda f: f["phase_margin_deg"], 45, None, "output_stability row"),
    ("unity gain", "kHz", lambda f: f["unity_gain_hz"] / 1e3, None, None, None),
]


def test_figures_within_limits_work():
    shown, works = crossings.judge(ROWS, {"phase_margin_deg": 61.2, "unity_gain_hz": 34e3})
    assert works
    assert shown == "phase margin 61.2 °, unity gain 34 kHz"


def test_figure_beyond_its_limit_fails_in_bold():
    shown, works = crossings.judge(ROWS, {"phase_margin_deg": 44.9, "unity_gain_hz": 34e3})
    assert not works
    assert "**phase margin 44.9 ° (limit ≥ 45)**" in shown


def test_missing_figure_fails_even_without_a_limit():
    shown, works = crossings.judge(ROWS, {"phase_margin_deg": 61.2})
    assert not works
    assert "unity gain: no figure" in shown


def test_nan_fails():
    _, works = crossings.judge(ROWS, {"phase_margin_deg": float("nan"), "unity_gain_hz": 34e3})
    assert not works


def test_every_limited_figure_has_a_reason():
    for _, _, rows in crossings.BLOCKS:
        for label, _, _, least, greatest, reason in rows:
            assert (least is None and greatest is None) == (reason is None), label
