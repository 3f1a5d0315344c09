"""Equations of the real-number model (model/tw_model.sv) and their least-squares fit to thresholds.

Usage:
    model_fit.py POINTS.csv [--json OUT]

POINTS.csv holds the header `f_hz,pol,trip_v` and one row per measured threshold: burst frequency
(Hz), polarity (1: VDD rings up first, -1: down first) and minimum detected amplitude (V, first
peak of the VDD disturbance). The fitted parameters and the fit's error are printed as
`name = number`; a bad input or a failed fit exits non-zero.
"""
import argparse
import functools
import json
import math
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

# bench grid and burst, shared with the model's testbench
DT_NS = 0.025
SPAN_NS = 500.0
SAMPLES = round(SPAN_NS / DT_NS) + 1
THETA = 1e7  # 1/s, envelope decay
VSS_SHARE = 0.25
VSS_DELAY_NS = 10.0

RESOLUTION = 1e-4
AMP_MIN = 1e-3
AMP_MAX = 1e3
HEADER = ("f_hz", "pol", "trip_v")
LONGEST_RUN = 2048  # samples per step of the run search
POLISHED = 3
POLISH_STEPS = 60
POLISH_XTOL = 1e-6  # relative step in the parameters, far under the points' resolution
SET_MARGIN = 1e-3  # ln, lead of a side at a point for that point to set its threshold
TINY = 1e-300
ROUNDING = 1e-9  # margin of the early end
# scan before the local fits
GRID_TAUS = tuple(2.0 ** n for n in range(9))  # ns, 1 to 256
GRID_KS = (0.0, 0.5, 1.0)


class Params(NamedTuple):
    vth_pos: float  # V, x rising
    vth_neg: float  # V, x falling
    tau_pos: float  # ns, while x >= 0
    tau_neg: float  # ns, while x < 0
    k_vss: float  # weight of the vss disturbance


class Point(NamedTuple):
    f_hz: float
    pol: int
    trip_v: float


class Fit(NamedTuple):
    params: Params
    worst_pct: float
    rms_pct: float
    errors_pct: tuple  # model over measured, less one, per point
    unset: tuple  # thresholds that set no point, known only from below
    converged: bool  # else stopped at POLISH_STEPS evaluations


class ModelError(Exception):
    """A threshold outside its bracket, or a fit with no finite residuals."""


class PointsError(ValueError):
    """A points file that cannot be read as thresholds."""


# fit bounds: vth from 50 mV, under any trip the bench resolves, to 10 V, over any burst it
# applies; tau from two grid steps, below which the grid no longer resolves it, to four spans,
# beyond which it acts as no decay at all; k from vss opposing vdd to twice its weight
LOWER = Params(0.05, 0.05, 0.05, 0.05, -1.0)
UPPER = Params(10.0, 10.0, 2000.0, 2000.0, 2.0)
NAMES = ("vth_pos_v", "vth_neg_v", "tau_pos_ns", "tau_neg_ns", "k_vss")


def first_peak_ns(f_hz):
    omega = 2 * math.pi * f_hz
    return math.atan(omega / THETA) / omega * 1e9


def burst(t_ns, f_hz, amp):
    """Damped sine from t = 0 whose first peak is amp; zero before."""
    omega = 2 * math.pi * f_hz
    peak = first_peak_ns(f_hz) * 1e-9
    source = amp / (math.exp(-THETA * peak) * math.sin(omega * peak))
    t = np.asarray(t_ns) * 1e-9
    ring = source * np.exp(-THETA * t) * np.sin(omega * t)
    return np.where(t >= 0.0, ring, 0.0)


def stimulus(f_hz, pol, amp):
    """Grid (ns) and the VDD and VSS disturbances (V) of one burst."""
    t = np.arange(SAMPLES) * DT_NS
    dvdd = pol * burst(t, f_hz, amp)
    dvss = pol * VSS_SHARE * burst(t - VSS_DELAY_NS, f_hz, amp)
    return t, dvdd, dvss


def highpass(u, tau_pos, tau_neg, u_bounds=None):
    """x on the grid: x = x decay + (u - u_last)/dt tau (1 - decay), tau by the sign of x before the step.

    With one tau from step s on, x differs from that tau's response y from rest by a term that only
    decays: x[n] = y[n] + (x[s-1] - y[s-1]) decay**(n-s+1). A run of one sign is taken from there up
    to its first sample of the other sign, which sets the tau of the next step. x and u start at 0.
    With u_bounds (above and below the u to come, from each sample on), x ends where no later
    sample can pass its highest or its deepest value.
    """
    u = np.asarray(u, dtype=float)
    du = np.diff(u, prepend=0.0)
    steps = np.arange(LONGEST_RUN + 1)
    sides = {}
    for positive, tau in ((True, tau_pos), (False, tau_neg)):
        decay = math.exp(-DT_NS / tau)
        rest = lfilter([tau * (1.0 - decay) / DT_NS], [1.0, -decay], du)
        sides[positive] = (np.concatenate(([0.0], rest)), decay ** steps)
    high = low = 0.0
    x = np.empty_like(du)
    start, last, window = 0, 0.0, 64
    while start < du.size:
        positive = last >= 0.0
        rest, powers = sides[positive]
        stop = min(start + window, start + LONGEST_RUN, du.size)
        run = rest[start + 1:stop + 1] + (last - rest[start]) * powers[1:stop - start + 1]
        flipped = run < 0.0 if positive else run >= 0.0
        first = int(flipped.argmax())
        if flipped[first]:
            length = first + 1
            window = 2 * length + 16
        else:
            length = run.size
            window *= 2
        x[start:start + length] = run[:length]
        last = run[length - 1]
        start += length
        if u_bounds is not None and start < du.size:
            # w = u - x steps to a weighting of w, u_last and u, so it stays within w and the u to come
            high, low = max(high, float(run[:length].max())), max(low, float(-run[:length].min()))
            w, above, below = u[start - 1] - last, u_bounds[0][start - 1], u_bounds[1][start - 1]
            if above - min(w, below) < high * (1 - ROUNDING) and max(w, above) - below < low * (1 - ROUNDING):
                return x[:start]
    return x


def disturbance(dvdd, dvss, k_vss):
    """u = vdd - k vss."""
    return dvdd - k_vss * dvss


def response(params, f_hz, pol, amp):
    """x(t) on the grid."""
    _, dvdd, dvss = stimulus(f_hz, pol, amp)
    return highpass(disturbance(dvdd, dvss, params.k_vss), params.tau_pos, params.tau_neg)


def trips(params, f_hz, pol, amp):
    x = response(params, f_hz, pol, amp)
    return bool(np.any(x > params.vth_pos) or np.any(x < -params.vth_neg))


def threshold(params, f_hz, pol, resolution=RESOLUTION):
    """Minimum detected amplitude (V): log bisection of trips(), bracket by doubling or halving from 1 V."""
    amp = 1.0
    if trips(params, f_hz, pol, amp):
        high = amp
        while True:
            if high <= AMP_MIN:
                raise ModelError(f"{f_hz:g} Hz pol {pol}: trips at {AMP_MIN:g} V, no bracket")
            low = max(high / 2, AMP_MIN)
            if not trips(params, f_hz, pol, low):
                break
            high = low
    else:
        low = amp
        while True:
            if low >= AMP_MAX:
                raise ModelError(f"{f_hz:g} Hz pol {pol}: no trip up to {AMP_MAX:g} V, no bracket")
            high = min(low * 2, AMP_MAX)
            if trips(params, f_hz, pol, high):
                break
            low = high
    while high / low > 1.0 + resolution:
        middle = math.sqrt(low * high)
        if trips(params, f_hz, pol, middle):
            high = middle
        else:
            low = middle
    return high


@functools.lru_cache(maxsize=64)
def unit_stimulus(f_hz, pol):
    """1 V burst, and each disturbance's highest and lowest value from each sample on."""
    _, dvdd, dvss = stimulus(f_hz, pol, 1.0)
    after = [(np.maximum.accumulate(v[::-1])[::-1], np.minimum.accumulate(v[::-1])[::-1]) for v in (dvdd, dvss)]
    return dvdd, dvss, after[0], after[1]


@functools.lru_cache(maxsize=1 << 16)
def peaks(tau_pos, tau_neg, k_vss, f_hz, pol):
    """Highest x and deepest -x for a 1 V burst."""
    dvdd, dvss, (vdd_high, vdd_low), (vss_high, vss_low) = unit_stimulus(f_hz, pol)
    # bounds on u to come, from those of each disturbance
    ends = (disturbance(vdd_high, vss_low, k_vss), disturbance(vdd_low, vss_high, k_vss)) if k_vss >= 0 else \
        (disturbance(vdd_high, vss_high, k_vss), disturbance(vdd_low, vss_low, k_vss))
    x = highpass(disturbance(dvdd, dvss, k_vss), tau_pos, tau_neg, ends)
    return float(x.max()), float(-x.min())


def threshold_scaled(params, f_hz, pol):
    """Minimum detected amplitude (V) from one 1 V run, without bisection."""
    # tau follows only the sign of x, so x scales with the amplitude and a 1 V run gives the threshold
    high, low = peaks(params.tau_pos, params.tau_neg, params.k_vss, f_hz, pol)
    return 1.0 / max(high / params.vth_pos, low / params.vth_neg)


def best_thresholds(high, low, measured):
    """ln vth_pos, ln vth_neg that minimise sum (min(a - high, b - low) - measured)**2, all in logs.

    A point trips on the rising side where a - b < high - low, so a - b splits the points by their
    high - low; each split is a linear least squares held to its own range of a - b.
    """
    lead = high - low
    order = np.argsort(-lead)
    edges = np.concatenate(([np.inf], lead[order], [-np.inf]))
    best = None
    for count in range(len(lead) + 1):
        rising = np.zeros(len(lead), dtype=bool)
        rising[order[:count]] = True
        top, bottom = edges[count], edges[count + 1]
        if 0 < count < len(lead):
            split = np.mean((measured + high)[rising]) - np.mean((measured + low)[~rising])
        else:
            split = bottom if count == 0 else top  # a side with no point at its lowest value
        split = min(max(split, bottom), top)
        a = np.mean(np.where(rising, measured + high, measured + low + split))
        b = a - split
        cost = np.sum((np.minimum(a - high, b - low) - measured) ** 2)
        if best is None or cost < best[0]:
            best = (cost, a, b)
    return best[1], best[2]


def fit(points):
    """Least squares of ln(model / measured) over the points (f_hz, pol, trip_v).

    The thresholds enter as a scale on each side, so for given taus and k they are solved exactly
    (best_thresholds) and the search runs over tau_pos, tau_neg and k only: a fixed scan over
    GRID_TAUS and GRID_KS, then a local fit from each of its best POLISHED points, the best kept. A threshold
    that sets no point (by SET_MARGIN) is known only from below: it is given as the lowest value
    the points allow and named in unset.
    """
    points = [Point(float(f), float(pol), float(trip)) for f, pol, trip in points]
    for p in points:
        fault = point_fault(*p)
        if fault:
            raise PointsError(f"point {tuple(p)}: {fault}")
    if len({(p.f_hz, p.pol) for p in points}) < len(points):
        raise PointsError("two points at one frequency and polarity")
    fault = set_fault(points)
    if fault:
        raise PointsError(fault)
    points = [p._replace(pol=int(p.pol)) for p in points]
    measured = np.log([p.trip_v for p in points])

    def logs(free):
        """ln of each point's peaks at 1 V, and the thresholds solved for them."""
        tau_pos, tau_neg, k_vss = math.exp(free[0]), math.exp(free[1]), float(free[2])
        found = [peaks(tau_pos, tau_neg, k_vss, p.f_hz, p.pol) for p in points]
        high, low = np.log(np.maximum(np.array(found), TINY)).T
        a, b = best_thresholds(high, low, measured)
        a, b = min(max(a, math.log(LOWER.vth_pos)), math.log(UPPER.vth_pos)), \
            min(max(b, math.log(LOWER.vth_neg)), math.log(UPPER.vth_neg))
        return high, low, a, b

    def residuals(free):
        high, low, a, b = logs(free)
        return np.minimum(a - high, b - low) - measured

    bounds = ([math.log(LOWER.tau_pos), math.log(LOWER.tau_neg), LOWER.k_vss],
              [math.log(UPPER.tau_pos), math.log(UPPER.tau_neg), UPPER.k_vss])
    grid = [np.array([math.log(tau_pos), math.log(tau_neg), k_vss])
            for tau_pos in GRID_TAUS for tau_neg in GRID_TAUS for k_vss in GRID_KS]
    grid.sort(key=lambda free: float(np.sum(residuals(free) ** 2)))
    polished = [least_squares(residuals, free, bounds=bounds, max_nfev=POLISH_STEPS, xtol=POLISH_XTOL)
                for free in grid[:POLISHED]]
    best = min(polished, key=lambda result: result.cost)
    if not np.all(np.isfinite(best.fun)):
        raise ModelError("no start reached finite residuals")
    high, low, a, b = logs(best.x)
    params = Params(math.exp(a), math.exp(b), math.exp(best.x[0]), math.exp(best.x[1]), float(best.x[2]))
    rising = a - high < b - low - SET_MARGIN
    falling = b - low < a - high - SET_MARGIN
    unset = tuple(name for name, sets in zip(NAMES, (rising, falling)) if not np.any(sets))
    errors = np.expm1(best.fun) * 100.0
    return Fit(params, float(np.max(np.abs(errors))), float(np.sqrt(np.mean(errors ** 2))),
               tuple(float(e) for e in errors), unset, best.status > 0)


def point_fault(f_hz, pol, trip_v):
    """What makes one point unusable, or None."""
    for name, value in (("f_hz", f_hz), ("pol", pol), ("trip_v", trip_v)):
        if not math.isfinite(value):
            return f"{name} is not finite: {value!r}"
    if pol not in (1, -1):
        return f"pol must be 1 or -1, found {pol:g}"
    for name, value in (("f_hz", f_hz), ("trip_v", trip_v)):
        if value <= 0.0:
            return f"{name} must be positive, found {value:g}"
    return None


def set_fault(points):
    """What makes a set of points unfit for the fit, or None."""
    if len(points) < len(Params._fields):
        return f"{len(points)} points, the fit needs at least {len(Params._fields)}"
    for pol in (1, -1):
        if not any(p.pol == pol for p in points):
            return f"no point at pol {pol}"
    return None


def read_points(path):
    """Points of a `f_hz,pol,trip_v` CSV; any unreadable line, value or set raises PointsError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PointsError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise PointsError(f"{path}: unreadable ({error})")
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != HEADER:
        found = repr(lines[0]) if lines else "an empty file"
        raise PointsError(f"{path}: header must be {','.join(HEADER)!r}, found {found}")
    points = []
    seen = set()
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise PointsError(f"{path}:{number}: expected {len(HEADER)} fields, found {line!r}")
        values = []
        for name, field in zip(HEADER, fields):
            try:
                values.append(float(field))
            except ValueError:
                raise PointsError(f"{path}:{number}: {name} is not a number: {field!r}")
        fault = point_fault(*values)
        if fault:
            raise PointsError(f"{path}:{number}: {fault}")
        f_hz, pol, trip_v = values
        if (f_hz, pol) in seen:
            raise PointsError(f"{path}:{number}: second point at {f_hz:g} Hz pol {pol:g}")
        seen.add((f_hz, pol))
        points.append(Point(f_hz, int(pol), trip_v))
    fault = set_fault(points)
    if fault:
        raise PointsError(f"{path}: {fault}")
    return points


def figures(result):
    return dict(zip(NAMES, result.params)) | {"fit_worst_pct": result.worst_pct, "fit_rms_pct": result.rms_pct}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model to measured thresholds.")
    parser.add_argument("points", help="CSV with header f_hz,pol,trip_v")
    parser.add_argument("--json", metavar="OUT", help="also write the figures to this JSON file")
    args = parser.parse_args(argv)
    begun = time.monotonic()
    try:
        result = fit(read_points(args.points))
    except (PointsError, ModelError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    found = figures(result)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if not result.converged:
        print(f"model_fit: the fit stopped at {POLISH_STEPS} evaluations before converging", file=sys.stderr)
    for name in result.unset:
        print(f"model_fit: no point trips on the {name} side; {name} is its lowest value the points allow",
              file=sys.stderr)
    for name, value, low, high in zip(NAMES, result.params, LOWER, UPPER):
        if math.isclose(value, low, rel_tol=1e-3) or math.isclose(value, high, rel_tol=1e-3):
            print(f"model_fit: {name} at its bound {value:.6g}", file=sys.stderr)
    if args.json:
        Path(args.json).write_text(json.dumps(found, indent=2) + "\n")
    print(f"model_fit: {len(result.errors_pct)} points in {time.monotonic() - begun:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
