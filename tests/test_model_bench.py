import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"
TOP = (ROOT / "spice" / "tripwire.spice").read_text()

sys.path.insert(0, str(ROOT / "tools"))
import model_bench as bench  # noqa: E402


def test_state_nodes_known_netlist():
    nodes = bench.state_nodes((CASES / "cells.spice").read_text(), TOP)
    assert nodes == ["xdut.a", "xdut.b", "xdut.c", "xdut.d",
                     "xdut.xcore.n1_0", "xdut.xflag.x", "xdut.xreset.rstb"]


def test_state_nodes_missing_leaf_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit tw_reset"):
        bench.state_nodes((CASES / "no_reset.spice").read_text(), TOP)


def test_state_nodes_unknown_device_fails():
    netlist = ".subckt tw_core VDD VSS A B C D T0 T1 T2 T3\nq1 a b c npn\n.ends\n"
    with pytest.raises(bench.BenchError, match="no rule"):
        bench.state_nodes(netlist, ".subckt tripwire VDD VSS\nxcore VDD VSS A B C D 0 0 0 0 tw_core\n.ends\n")


def test_error_pct_worst_either_order():
    core = {(20e6, 1): 1.0, (20e6, -1): 2.0}
    assert bench.error_pct({(20e6, 1): 1.1, (20e6, -1): 2.0}, core) == pytest.approx(10.0)
    assert bench.error_pct({(20e6, 1): 1.0, (20e6, -1): 2.2}, core) == pytest.approx(10.0)
    assert bench.error_pct({(20e6, 1): 0.5, (20e6, -1): 2.1}, core) == pytest.approx(50.0)
    assert bench.error_pct({(20e6, 1): 2.0, (20e6, -1): 1.0}, core) == pytest.approx(100.0)


def test_error_pct_points_must_match():
    with pytest.raises(bench.BenchError):
        bench.error_pct({(20e6, 1): 1.0}, {(60e6, 1): 1.0})
    with pytest.raises(bench.BenchError):
        bench.error_pct({}, {})


def test_set_params_needs_one_line():
    text = ".param f=60e6 th=1e7 tb=150n\n.param code=0\n"
    assert ".param f=1e+07 th=1e7 tb=150n" in bench.set_params(text, f="1e+07")
    with pytest.raises(bench.BenchError):
        bench.set_params(text, amp="1")


def test_core_deck_sets_frequency_code_and_levels():
    deck = bench.core_deck(40e6, 5, {"xdut.a": 1.31, "xdut.d": 0.3}, "h.spice", "n.spice", "/kit")
    assert ".param f=4e+07 th=1e7" in deck
    assert ".param code=5" in deck
    assert ".ic v(xdut.a)=1.31" in deck and ".ic v(xdut.d)=0.3" in deck
    assert deck.splitlines()[1] == ".include h.spice"
    assert deck.rstrip().endswith(".end")


def test_views_of_marks_extracted_cells_only():
    text = "* The cells of bench model\n* tw_core, extracted by Magic\n.subckt tw_core A\n.ends\n* tw_reset\n"
    assert bench.views_of(text) == {"tw_core": "extracted"}
    assert bench.views_of((CASES / "cells.spice").read_text()) == {}


def test_core_deck_settled_start_uses_the_armed_guess():
    deck = bench.core_deck(60e6, 0, None, "h.spice", "n.spice", "/kit")
    assert ".nodeset v(xdut.a)={vdd} v(xdut.b)=0 v(xdut.c)={vdd} v(xdut.d)=0" in deck
    assert ".ic " not in deck


def test_run_cores_keys_results_and_raises_every_failure(monkeypatch, tmp_path):
    started = []

    def fake(folder, f_hz, pol, timeout):
        started.append((f_hz, pol))
        if (folder / "core.sp").read_text() == "bad":
            raise bench.BenchError(f"failed at {f_hz:g} pol {pol:+d}")
        return f_hz / 1e8 if pol > 0 else f_hz / 2e8
    monkeypatch.setattr(bench, "run_core", fake)
    found = bench.run_cores({"a": (tmp_path / "x", 1e8, "ok"), "b": (tmp_path / "y", 2e8, "ok")}, 1, 10)
    assert found == {"a": {1: 1.0, -1: 0.5}, "b": {1: 2.0, -1: 1.0}}
    assert started == [(2e8, 1), (2e8, -1), (1e8, 1), (1e8, -1)]  # the highest frequency first
    assert (tmp_path / "y" / "core_200MHz" / "core.sp").read_text() == "ok"
    with pytest.raises(bench.BenchError, match="failed at 4e\\+08 pol \\+1.*failed at 4e\\+08 pol -1.*failed at 3e\\+08"):
        bench.run_cores({"c": (tmp_path / "x", 3e8, "bad"), "d": (tmp_path / "y", 4e8, "bad"),
                         "e": (tmp_path / "z", 5e8, "ok")}, 2, 10)


@pytest.mark.parametrize("threshold", [0.031, 0.3, 1.0, 1.358, 1.6094262768287413, 2.5, 39.9])
def test_last_bracket_is_where_the_bisection_ends(threshold):
    search_tool = bench.amp_search
    lo, hi = bench.BRACKET[0] / 10, bench.BRACKET[1] * 10
    trial = bench.ModelTrial
    run = lambda amp: trial(amp >= threshold)
    found = search_tool.bisect(run, search_tool.trips, lo, hi, bench.MODEL_RESOLUTION, {lo: run(lo), hi: run(hi)})
    low, high = bench.last_bracket(lo, hi, bench.MODEL_RESOLUTION, threshold)
    assert found.value == high and low < threshold <= high and high / low < 1 + bench.MODEL_RESOLUTION


def fake_model(monkeypatch, threshold):
    runs = []

    def trips(binary, f_hz, pol, amp):
        runs.append(amp)
        return amp >= threshold
    monkeypatch.setattr(bench, "model_trips", trips)
    return runs


@pytest.mark.parametrize("predicted", [1.4, 1.4 * (1 + 2e-4), 1.4 * (1 - 2e-4)])
def test_model_threshold_from_a_close_prediction_takes_two_runs(monkeypatch, predicted):
    runs = fake_model(monkeypatch, 1.4)
    whole, count, held = bench.model_threshold("m.vvp", 60e6, 1)
    assert count == len(runs) > 10 and not held
    runs.clear()
    value, count, held = bench.model_threshold("m.vvp", 60e6, 1, predicted)
    if bench.last_bracket(0.03, 40.0, bench.MODEL_RESOLUTION, predicted) == \
            bench.last_bracket(0.03, 40.0, bench.MODEL_RESOLUTION, 1.4):
        assert (value, count, held) == (whole, 2, True)
    else:  # a prediction across a midpoint of the path: the whole bisection after the two runs
        assert value == whole and not held and count == len(runs) > 12


@pytest.mark.parametrize("predicted", [1.2, 1.7, 0.01, 50.0])
def test_model_threshold_from_a_wrong_prediction_bisects_whole(monkeypatch, predicted):
    fake_model(monkeypatch, 1.4)
    whole, _, _ = bench.model_threshold("m.vvp", 60e6, 1)
    value, count, held = bench.model_threshold("m.vvp", 60e6, 1, predicted)
    assert value == whole and not held and count > 10


def test_model_threshold_outside_the_bracket_fails(monkeypatch):
    fake_model(monkeypatch, 45.0)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.model_threshold("m.vvp", 60e6, 1, 45.0)


def test_predicted_thresholds_trim_as_the_model_does():
    fitter = bench.model_fit
    assert bench.trim_step() == 0.008
    params = {"vth_pos_v": 1.6, "vth_neg_v": 1.7, "tau_pos_ns": 32.0, "tau_neg_ns": 2000.0, "k_vss": 0.94}
    keys = [(60e6, 1), (200e6, -1)]
    plain = bench.predicted_thresholds(fitter, params, 0, keys)
    trimmed = bench.predicted_thresholds(fitter, params, 5, keys)
    for key in keys:
        assert trimmed[key] == pytest.approx(plain[key] * (1 - 5 * 0.008), rel=1e-12)
        assert plain[key] == pytest.approx(fitter.threshold(fitter.Params(1.6, 1.7, 32.0, 2000.0, 0.94), *key), rel=2e-4)
