"""Known-answer tests of tools/model_fit.py: the model's equations, its thresholds and the fit."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_fit"
TOOL = ROOT / "tools" / "model_fit.py"


sys.path.insert(0, str(ROOT / "tools"))
import model_fit as tool  # noqa: E402
Params = tool.Params

FREQUENCIES = (10e6, 40e6, 100e6, 300e6)
POLARITIES = (1, -1)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# each threshold sets points at both polarities
KNOWN = {
    "slow_rising": Params(1.3, 1.0, 15.0, 6.0, 0.5),
    "slow_falling": Params(1.0, 1.35, 8.0, 30.0, 0.8),
    "long_rising": Params(1.4, 0.8, 50.0, 10.0, 0.2),
}
RECOVERED = 0.02


def points_of(params):
    """The bench's eight points, bisected on the equations."""
    return [(f, pol, tool.threshold(params, f, pol)) for f in FREQUENCIES for pol in POLARITIES]


@pytest.fixture(scope="module")
def data():
    return {name: points_of(params) for name, params in KNOWN.items()}


@pytest.fixture(scope="module")
def fitted(data):
    return {name: tool.fit(points) for name, points in data.items()}


def ring(t_s, f_hz):
    """The bench's burst, written out again: first peak 1 V at atan(omega/theta)/omega."""
    omega, theta = 2 * math.pi * f_hz, 1e7
    peak = math.atan(omega / theta) / omega
    source = 1.0 / (math.exp(-theta * peak) * math.sin(omega * peak))
    shape = source * np.exp(-theta * t_s) * np.sin(omega * t_s)
    slope = source * np.exp(-theta * t_s) * (omega * np.cos(omega * t_s) - theta * np.sin(omega * t_s))
    after = t_s >= 0
    return np.where(after, shape, 0.0), np.where(after, slope, 0.0)


def supply(f_hz, pol, k_vss):
    """u and du/dt (V, V/s) of a 1 V burst on a 1 ps grid; vss a quarter of vdd 10 ns later."""
    t = np.arange(500001) * 1e-12
    vdd, vdd_slope = ring(t, f_hz)
    vss, vss_slope = ring(t - 10e-9, f_hz)
    return pol * (vdd - k_vss * vss / 4), pol * (vdd_slope - k_vss * vss_slope / 4)


def update_loop(params, f_hz, pol, amp):
    """The model's update, one sample at a time as tw_model.sv runs it."""
    _, dvdd, dvss = tool.stimulus(f_hz, pol, amp)
    x, u_last, out = 0.0, 0.0, []
    for u in dvdd - params.k_vss * dvss:
        tau = params.tau_pos if x >= 0.0 else params.tau_neg
        decay = math.exp(-0.025 / tau)
        x = x * decay + (u - u_last) / 0.025 * tau * (1.0 - decay)
        u_last = u
        out.append(x)
    return np.array(out)


def test_stimulus_grid_peak_and_vss():
    t, dvdd, dvss = tool.stimulus(40e6, -1, 1.5)
    assert t.size == 20001 and t[0] == 0.0 and t[-1] == pytest.approx(500.0, abs=1e-9)
    assert np.allclose(np.diff(t), 0.025)
    # first peak -1.5 V at tp, the grid missing it by under (omega dt)^2 / 8
    assert dvdd.min() == pytest.approx(-1.5, rel=1e-3)
    assert t[dvdd.argmin()] == pytest.approx(tool.first_peak_ns(40e6), abs=0.025)
    assert tool.first_peak_ns(40e6) == pytest.approx(math.atan(2 * math.pi * 40e6 / 1e7) / (2 * math.pi * 40e6) * 1e9)
    delay = 400
    assert np.all(dvss[:delay] == 0.0)
    assert np.allclose(dvss[delay:], dvdd[:-delay] / 4, rtol=0, atol=1e-12)


@pytest.mark.parametrize("f_hz", FREQUENCIES)
@pytest.mark.parametrize("pol", POLARITIES)
def test_response_is_the_model_update(f_hz, pol):
    params = Params(1.2, 0.9, 7.0, 23.0, 0.6)
    fast = tool.response(params, f_hz, pol, 1.3)
    slow = update_loop(params, f_hz, pol, 1.3)
    assert np.max(np.abs(fast - slow)) < 1e-12 * np.max(np.abs(slow))


@pytest.mark.parametrize("params", [
    Params(1.0, 1.0, 15.0, 6.0, 0.5),
    Params(1.0, 1.0, 0.01, 0.016, 0.5),
    Params(1.0, 1.0, 2000.0, 0.05, 2.0),
    Params(1.0, 1.0, 0.05, 2000.0, -1.0),
    Params(1.0, 1.0, 3.0, 50.0, -0.7),
    Params(1.0, 1.0, 10.0, 100.0, 2.0),  # vss against vdd at 50 and 150 MHz sets the later peaks
])
def test_peaks_stop_early_only_where_nothing_follows(params):
    for f_hz in (3e6, 10e6, 50e6, 150e6, 1e9):
        for pol in POLARITIES:
            x = tool.response(params, f_hz, pol, 1.0)
            assert tool.peaks(*params[2:], f_hz, pol) == (x.max(), -x.min()), (f_hz, pol)


def test_trips_is_sticky_and_strict():
    params = Params(1.2, 0.9, 7.0, 23.0, 0.6)
    x = tool.response(params, 40e6, 1, 1.0)
    scale = min(params.vth_pos / x.max(), params.vth_neg / -x.min())
    assert not tool.trips(params, 40e6, 1, scale * (1 - 1e-9))
    assert tool.trips(params, 40e6, 1, scale * (1 + 1e-9))


@pytest.mark.parametrize("name", ["slow_rising", "slow_falling"])
def test_scaled_threshold_equals_bisected(name, data):
    params = KNOWN[name]
    for f_hz, pol, bisected in data[name]:
        scaled = tool.threshold_scaled(params, f_hz, pol)
        # bisection returns the first amplitude that trips, within its resolution above
        assert scaled * (1 - 1e-12) <= bisected <= scaled * (1 + tool.RESOLUTION), (f_hz, pol)


def test_threshold_fails_outside_its_bracket():
    with pytest.raises(tool.ModelError, match="no trip up to"):
        tool.threshold(Params(10.0, 10.0, 0.05, 0.05, 0.0), 10e6, 1)
    with pytest.raises(tool.ModelError, match="trips at"):
        tool.threshold(Params(1e-5, 1e-5, 10.0, 10.0, 0.0), 10e6, 1)


@pytest.mark.parametrize("f_hz", FREQUENCIES)
@pytest.mark.parametrize("pol", POLARITIES)
def test_long_tau_threshold_is_first_peak_vth(f_hz, pol):
    # tau far over the span: x follows u, whose first peak is the amplitude
    params = Params(1.25, 1.25, 1e6, 1e6, 0.0)
    assert tool.threshold(params, f_hz, pol) == pytest.approx(1.25, rel=1e-3)


@pytest.mark.parametrize("f_hz", (10e6, 40e6, 100e6))
@pytest.mark.parametrize("pol", POLARITIES)
def test_short_tau_threshold_is_tau_slope(f_hz, pol):
    # tau under a grid step: x follows tau du/dt, each sign with its own tau
    params = Params(0.5, 0.6, 0.01, 0.016, 0.5)
    _, slope = supply(f_hz, pol, params.k_vss)
    high = params.tau_pos * 1e-9 * slope.max() / params.vth_pos
    low = params.tau_neg * 1e-9 * -slope.min() / params.vth_neg
    assert tool.threshold(params, f_hz, pol) == pytest.approx(1 / max(high, low), rel=0.01)


@pytest.mark.parametrize("f_hz, k_vss, change", [
    (10e6, 1.0, "raises"),  # vss rises with vdd before its first peak at 22.5 ns
    (10e6, -1.0, "lowers"),
    (40e6, 1.0, "lowers"),  # 10 ns is 144 degrees: -k vss adds to the falling lobe
    (40e6, -1.0, "keeps"),
    (100e6, 1.0, "keeps"),  # 10 ns is one period: vss arrives after the first peak, in phase
    (100e6, -1.0, "lowers"),
])
def test_vss_sign_and_delay(f_hz, k_vss, change):
    params = Params(1.0, 1.0, 1e6, 1e6, k_vss)
    u, _ = supply(f_hz, 1, k_vss)
    expected = 1 / max(u.max(), -u.min())
    found = tool.threshold_scaled(params, f_hz, 1)
    assert found == pytest.approx(expected, rel=1e-3)
    assert tool.threshold(params, f_hz, 1) == pytest.approx(expected, rel=1e-3)
    alone = tool.threshold_scaled(params._replace(k_vss=0.0), f_hz, 1)
    ratio = found / alone
    if change == "raises":
        assert ratio > 1.05
    elif change == "lowers":
        assert ratio < 0.95
    else:
        assert ratio == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_fit_recovers_known_parameters(name, fitted):
    found = fitted[name]
    assert found.unset == ()
    assert found.converged
    for field, true, value in zip(Params._fields, KNOWN[name], found.params):
        assert value == pytest.approx(true, rel=RECOVERED), field
    assert found.worst_pct < 0.05
    assert found.rms_pct <= found.worst_pct


def test_doubled_data_doubles_both_thresholds(data, fitted):
    base = fitted["slow_rising"].params
    doubled = tool.fit([(f, pol, 2 * trip) for f, pol, trip in data["slow_rising"]]).params
    assert doubled.vth_pos == pytest.approx(2 * base.vth_pos, rel=1e-3)
    assert doubled.vth_neg == pytest.approx(2 * base.vth_neg, rel=1e-3)
    for field in ("tau_pos", "tau_neg", "k_vss"):
        assert getattr(doubled, field) == pytest.approx(getattr(base, field), rel=1e-3), field


def test_swapped_polarities_swap_the_sides(data, fitted):
    base = fitted["slow_rising"].params
    swapped = tool.fit([(f, -pol, trip) for f, pol, trip in data["slow_rising"]]).params
    # x = 0 takes tau_pos, the one step where the sides are not mirror images
    assert swapped.vth_pos == pytest.approx(base.vth_neg, rel=2e-3)
    assert swapped.vth_neg == pytest.approx(base.vth_pos, rel=2e-3)
    assert swapped.tau_pos == pytest.approx(base.tau_neg, rel=2e-3)
    assert swapped.tau_neg == pytest.approx(base.tau_pos, rel=2e-3)
    assert swapped.k_vss == pytest.approx(base.k_vss, rel=2e-3)


def test_a_threshold_that_sets_no_point_is_named():
    # long tau_neg: every point trips on the falling side first
    params = Params(1.2, 0.9, 8.0, 25.0, 0.6)
    found = tool.fit(points_of(params))
    assert found.unset == ("vth_pos_v",)
    assert found.params.vth_pos < params.vth_pos
    for field in ("vth_neg", "tau_pos", "tau_neg", "k_vss"):
        assert getattr(found.params, field) == pytest.approx(getattr(params, field), rel=RECOVERED), field


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True,
                          timeout=120)


def test_cli_prints_and_writes_the_fit(tmp_path):
    out = tmp_path / "fit.json"
    result = run(CASES / "known.csv", "--json", out)
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        printed[match.group(1)] = float(match.group(2))
    assert list(printed) == ["vth_pos_v", "vth_neg_v", "tau_pos_ns", "tau_neg_ns", "k_vss",
                             "fit_worst_pct", "fit_rms_pct"]
    for name, true in zip(printed, KNOWN["slow_rising"]):
        assert printed[name] == pytest.approx(true, rel=RECOVERED), name
    assert printed["fit_worst_pct"] < 0.05
    written = json.loads(out.read_text())
    assert written.keys() == printed.keys()
    for name, value in printed.items():
        assert written[name] == pytest.approx(value, rel=1e-5)


GARBLED = {
    "missing.csv": "no such file",
    "empty.csv": "header must be",
    "header.csv": "header must be",
    "noheader.csv": "header must be",
    "text.csv": "trip_v is not a number",
    "pol_zero.csv": "pol must be 1 or -1",
    "negative.csv": "trip_v must be positive",
    "short_row.csv": "expected 3 fields",
    "duplicate.csv": "second point at 3e\\+08 Hz pol 1",
    "few.csv": "4 points, the fit needs at least 5",
    "one_polarity.csv": "no point at pol -1",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_read_points_fails_on_garbled_input(name):
    path = CASES / name
    assert path.exists() == (name != "missing.csv")
    with pytest.raises(tool.PointsError, match=GARBLED[name]):
        tool.read_points(path)


def test_read_points_reads_the_known_file():
    points = tool.read_points(CASES / "known.csv")
    assert len(points) == 8
    assert points[0] == tool.Point(10e6, 1, 2.642412)
    assert {p.pol for p in points} == {1, -1}


def test_cli_exits_non_zero_on_garbled_input():
    result = run(CASES / "missing.csv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize("name", ["text.csv", "one_polarity.csv"])
def test_main_fails_on_garbled_input(name, capsys):
    assert tool.main([str(CASES / name)]) != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert re.search(GARBLED[name], printed.err)


def test_fit_checks_its_points():
    points = [(f, pol, 1.0) for f in FREQUENCIES for pol in POLARITIES]
    with pytest.raises(tool.PointsError, match="pol must be 1 or -1"):
        tool.fit(points[:-1] + [(300e6, 0, 1.0)])
    with pytest.raises(tool.PointsError, match="two points"):
        tool.fit(points + [points[0]])
    with pytest.raises(tool.PointsError, match="no point at pol -1"):
        tool.fit([p for p in points if p[1] == 1] + [(20e6, 1, 1.0)])
    with pytest.raises(tool.PointsError, match="trip_v must be positive"):
        tool.fit(points[:-1] + [(300e6, -1, 0.0)])
