"""The code map's parsing: the search count, printed figures and the deck's corner lines."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import codemap  # noqa: E402


@pytest.mark.parametrize("settle, first, kept", [
    (62.4002, None, 0),
    (17.4003, 0, 0),
    (20.41, 1, 0),
    (23.4, 2, 0),
    (26.4, 3, 1),
    (62.4 - 3 * 2, 13, 11),
])
def test_first_failing_code(settle, first, kept):
    assert codemap.first_failing_code(settle) == (first, kept)


@pytest.mark.parametrize("settle", [18.4, 16.4, 62.0, 61.9, 65.4])
def test_count_off_the_formula_fails(settle):
    with pytest.raises(codemap.MapError):
        codemap.first_failing_code(settle)


def test_figures_from_a_run_log():
    text = ("vdd_final           =  1.800000e+00\nsettle_cycles = 62.4002\ncode = 0\n"
            "idd_avg             =  4.0e-08 from=  2.0e-03 to=  2.1e-03\nerror: something\n")
    figures = codemap.read_figures(text)
    assert figures["settle_cycles"] == [62.4002]
    assert figures["vdd_final"] == [1.8]
    assert "idd_avg" not in figures
    assert codemap.one_figure(figures, "code") == 0
    with pytest.raises(codemap.MapError):
        codemap.one_figure(figures, "ring_trips")
    with pytest.raises(codemap.MapError):
        codemap.one_figure({"code": [0.0, 3.0]}, "code")


def test_deck_gets_the_corner():
    corner = codemap.read_corners()["sf_hot"]
    text = codemap.corner_deck(codemap.TEMPLATE.read_text(), corner, 11, True, "/kit", Path("/ip"))
    assert ".include /kit/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice" in text
    assert ".include /kit/sky130A/libs.tech/combined/corners/sf.spice" in text
    assert "\n.temp 125\n" in text and "\n.param vdd=1.62\n" in text
    assert "\n.param code=11 hold=1\n" in text
    assert ".include /ip/spice/tw_core.spice" in text and "ROOT/" not in text
    # the bisection tool's amp line is left alone
    assert codemap.tool.deck_with(text, 1.5, -1).count(".param amp=1.5 pol=-1") == 1


def test_template_missing_a_corner_line_fails():
    corner = codemap.read_corners()["tt"]
    text = codemap.TEMPLATE.read_text().replace(".temp 27\n", "")
    with pytest.raises(codemap.MapError):
        codemap.corner_deck(text, corner, 0, False, "/kit")


def test_unarmed_trials_are_named():
    text = ("amp_search.py: error: core_code_15.sp amp 0.25 V pol +1 (/x/pos_0.25): not armed: the flag was low\n"
            "core_code_15.sp amp 3 V pol -1 (/x/neg_3): not armed: the flag was low\n")
    assert codemap.NOT_ARMED.findall(text) == [("0.25", "+1"), ("3", "-1")]
