"""Minimum detected amplitude of a ringing burst, by log bisection on one ngspice deck.

Usage:
    amp_search.py DECK [--pol 1|-1|both] [--lo V] [--hi V] [--resolution R] [--row-ns NS] ...
    amp_search.py worst NAME=FILE ... [--figure trip_v|meets_v]

Deck contract:
- A complete ngspice deck with exactly one line `.param amp=NUMBER pol=NUMBER`. Each trial is a
  copy with those two values replaced: amp in volts, the first peak of the VDD disturbance; pol 1 or -1.
- The tool runs `ngspice -b -r trial.raw trial.sp` in a run folder of its own per trial, with a
  `.spiceinit` there that sets num_threads=1, the kit's compatibility mode (hsa) and sourcepath to the deck's folder (relative
  .include lines still resolve). The analysis is the deck's own (no `run` in .control: batch mode
  with -r runs it). A trial that outlives --timeout seconds is a failure, not a miss.
- The deck saves v(flag_n), v(vdd_pin), v(vss_pin) (`flag_n` etc. are accepted too) and prints
  `tb = SECONDS`, the burst start. The first peak is at tb + tp, tp = atan(2 pi f / theta) / (2 pi f).
- The flag is low where 2 v(flag_n) - v(vdd_pin) - v(vss_pin) < 0 (against the pin rails), read only
  where the rails are --min-rail apart (a burst of a few volts inverts them, and a low flag at VSS
  then reads high). It must be high over the 100 ns before tb (armed_before), else the run stops
  with "not armed". tripped: low at the last point. delay_ns: from tb + tp to the fall after the
  last high reading (interpolated).

Figures are printed as `name = number` (trip_v_pos, meets_v_pos, delay_ns_pos, the same with _neg,
then trip_v and meets_v as the worst of the polarities run). Progress goes to stderr. Any simulation
failure (ngspice exit code, an error line, no raw file, a truncated one, a missing vector or tb line)
exits non-zero.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

ARMED_WINDOW = 100e-9
PARAM_LINE = re.compile(r"^\s*\.param\s+amp\s*=\s*(\S+)\s+pol\s*=\s*(\S+)\s*$", re.IGNORECASE)
AMP_PARAM = re.compile(r"^\s*\.param\b.*\bamp\s*=", re.IGNORECASE)
TB_LINE = re.compile(r'^\s*"?tb\s*=\s*([-+0-9.eE]+)\s*"?\s*$', re.MULTILINE)
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
VECTORS = ("flag_n", "vdd_pin", "vss_pin")
SIGNS = {1: "pos", -1: "neg"}
RANK = {"<": 0, "=": 1, ">": 2}


class BisectError(Exception):
    """A failure that stops the tool: a simulation, a raw file, a deck, or a cell not armed."""


class Stopped(BisectError):
    """A trial not started because another one had failed."""


@dataclass
class Trial:
    amp: float
    pol: int
    tb: float
    armed_before: bool
    tripped: bool
    delay_ns: float | None
    folder: Path


@dataclass(frozen=True)
class Threshold:
    """A bisected amplitude: relation '=' (found), '<' (below the bracket) or '>' (above it)."""
    value: float
    relation: str = "="
    delay_ns: float | None = None

    def text(self, name):
        if self.relation == "=":
            return f"{name} = {self.value:.5g}"
        side = "below" if self.relation == "<" else "above"
        return f"{name} {self.relation} {self.value:.5g} ({side} the bracket)"


# deck

def deck_with(text, amp, pol):
    """The deck text with its one `.param amp= pol=` line set to amp and pol."""
    amp_lines = [line for line in text.splitlines() if AMP_PARAM.match(line)]
    if len(amp_lines) != 1:
        raise BisectError(f"deck must hold exactly one `.param amp=... pol=...` line, found {len(amp_lines)}")
    if not PARAM_LINE.match(amp_lines[0]):
        raise BisectError(f"deck's amp line is not of the form `.param amp=NUMBER pol=NUMBER`: {amp_lines[0]!r}")
    lines = [f".param amp={amp:.9g} pol={pol:d}" if AMP_PARAM.match(line) else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def first_peak_time(f, theta):
    """tp: time of the first peak of a damped sine that starts at zero."""
    return math.atan(2 * math.pi * f / theta) / (2 * math.pi * f)


# raw files

def raw_layout(path):
    """Walk the raw file's plots from their headers; check the binary data sizes add up to the file.

    Returns a list of (plot name, No. Points) per plot.
    """
    size = path.stat().st_size
    plots = []
    with open(path, "rb") as raw:
        while raw.tell() < size:
            header = {}
            names = []
            kind = None
            while kind is None:
                line = raw.readline()
                if not line:
                    raise BisectError(f"{path}: truncated raw file (header of plot {len(plots) + 1} incomplete)")
                text = line.decode("utf-8", "replace").rstrip("\r\n")
                if text.lower() in ("binary:", "values:"):
                    kind = text.lower()
                elif text.startswith(("\t", " ")) and "Variables" in header:
                    names.append(text.split()[1])
                else:
                    key, _, value = text.partition(":")
                    header[key.strip()] = value.strip()
            try:
                points = int(header["No. Points"])
                count = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise BisectError(f"{path}: raw header has no usable 'No. Points' / 'No. Variables'")
            if len(names) != count:
                raise BisectError(f"{path}: raw header lists {len(names)} variables, says {count}")
            plots.append((header.get("Plotname", ""), points))
            if kind == "values:":
                return plots  # ASCII: the point count is checked against the data spicelib read
            width = 16 if "complex" in header.get("Flags", "").lower() else 8
            end = raw.tell() + points * count * width
            if end > size:
                raise BisectError(f"{path}: truncated raw file: header says {points} points, "
                                  f"file holds {(size - raw.tell()) // (count * width)}")
            raw.seek(end)
    return plots


def read_raw(path, vectors=VECTORS):
    """The transient vectors of an ngspice raw file as numpy arrays: {'time': ..., name: ...}.

    Fails loudly (BisectError) on a missing file, a truncated one, or a missing vector.
    """
    path = Path(path)
    if not path.is_file():
        raise BisectError(f"no raw file {path}")
    plots = raw_layout(path)
    try:
        raw = RawRead(path, verbose=False)
    except Exception as err:  # spicelib raises its own exception types
        raise BisectError(f"{path}: spicelib cannot read it: {err}")
    if len(raw.plots) != len(plots):
        raise BisectError(f"{path}: {len(plots)} plots in the headers, spicelib read {len(raw.plots)}")
    for index, plot in enumerate(raw.plots):
        if plot.get_plot_name().lower().startswith("transient"):
            break
    else:
        raise BisectError(f"{path}: no transient plot")
    names = {name.lower(): name for name in plot.get_trace_names()}
    wanted = {"time": "time"}
    for vector in vectors:
        found = names.get(f"v({vector})") or names.get(vector)
        if found is None:
            raise BisectError(f"{path}: vector v({vector}) not saved (have {', '.join(sorted(names))})")
        wanted[vector] = found
    points = plots[index][1]
    data = {}
    try:
        for key, name in wanted.items():
            data[key] = np.real(np.asarray(plot.get_wave(name)))
    except Exception as err:
        raise BisectError(f"{path}: spicelib cannot read its data: {err}")
    for key, wave in data.items():
        if len(wave) != points:
            raise BisectError(f"{path}: truncated raw file: header says {points} points, {key} has {len(wave)}")
    data["time"] = np.abs(data["time"])  # some writers flag steps with a negative time
    return data


# judging

def flag_margin(data):
    """2 v(flag_n) - v(vdd_pin) - v(vss_pin): the flag is low where this is negative."""
    return 2 * data["flag_n"] - data["vdd_pin"] - data["vss_pin"]


def judge(data, tb, tp, min_rail=0.5):
    """(armed_before, tripped, delay_ns) of one trial's waveforms.

    The flag is read only where the pin rails are at least min_rail apart: while a large burst
    collapses or inverts them (v(vdd_pin) - v(vss_pin) < min_rail) a low flag at VSS reads as high,
    so such points are neither high nor low. The fall is the first crossing to low after the last
    high reading.
    """
    time = data["time"]
    margin = flag_margin(data)
    sound = data["vdd_pin"] - data["vss_pin"] >= min_rail
    high = sound & (margin >= 0)
    if time[0] > tb - ARMED_WINDOW or time[-1] <= tb:
        raise BisectError(f"simulation must cover {ARMED_WINDOW * 1e9:.0f} ns before tb = {tb:g} s and go past it "
                          f"(covers {time[0]:g} to {time[-1]:g} s)")
    if not sound[-1]:
        raise BisectError(f"pin rails {data['vdd_pin'][-1] - data['vss_pin'][-1]:.3f} V apart at the last point "
                          f"(under {min_rail:g} V): the flag cannot be read, simulate longer")
    window = (time >= tb - ARMED_WINDOW) & (time <= tb)
    edges = np.interp([tb - ARMED_WINDOW, tb], time, margin)
    armed_before = bool(np.all(high[window]) and np.all(edges >= 0))
    tripped = bool(margin[-1] < 0)
    delay_ns = None
    if tripped:
        last_high = int(np.nonzero(high)[0][-1]) if np.any(high) else 0
        low = last_high + int(np.nonzero(margin[last_high:] < 0)[0][0])
        m0, m1 = margin[low - 1], margin[low]
        t0, t1 = time[low - 1], time[low]
        fall = t0 + (t1 - t0) * m0 / (m0 - m1) if low > 0 else time[0]
        delay_ns = (fall - (tb + tp)) * 1e9
    return armed_before, tripped, delay_ns


# one trial

def simulate(deck, amp, pol, folder, settings):
    """Run one trial in its own folder and judge it. Raises BisectError on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trial.sp").write_text(deck_with(settings["text"], amp, pol))
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset sourcepath = ( {deck.parent.resolve()} )\n")
    raw = folder / "trial.raw"
    if raw.exists():
        raw.unlink()
    command = settings["ngspice"] + ["-b", "-r", raw.name, "trial.sp"]
    where = f"{deck.name} amp {amp:.6g} V pol {pol:+d} ({folder})"
    with settings["slots"]:
        if settings["stop"].is_set():
            raise Stopped(f"{where}: not run, another trial failed")
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   text=True)
        try:
            stdout, stderr = process.communicate(timeout=settings["timeout"])
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            raise BisectError(f"{where}: ngspice timed out after {settings['timeout']:g} s")
    (folder / "trial.log").write_text(stdout + stderr)
    if process.returncode != 0:
        raise BisectError(f"{where}: ngspice exit code {process.returncode}\n{tail(stdout + stderr)}")
    errors = [line for line in (stdout + stderr).splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BisectError(f"{where}: ngspice printed errors:\n" + "\n".join(errors[:10]))
    tbs = {float(value) for value in TB_LINE.findall(stdout)}
    if len(tbs) != 1:
        raise BisectError(f"{where}: deck must print one `tb = SECONDS` line, found {sorted(tbs) or 'none'}")
    tb = tbs.pop()
    data = read_raw(raw)
    armed_before, tripped, delay_ns = judge(data, tb, settings["tp"], settings["min_rail"])
    trial = Trial(amp, pol, tb, armed_before, tripped, delay_ns, folder)
    if not armed_before:
        raise BisectError(f"{where}: not armed: the flag was low within {ARMED_WINDOW * 1e9:.0f} ns before "
                          f"the burst at tb = {tb:g} s; a cell not armed is never read as 'did not trip'")
    state = f"tripped, delay {delay_ns:.2f} ns" if tripped else "no trip"
    print(f"trial {deck.name} pol {pol:+d} amp {amp:.6g} V: {state}", file=sys.stderr, flush=True)
    return trial


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


# bisection

def trips(trial):
    return trial.tripped


def meets_row(row_ns):
    def meets(trial):
        return trial.tripped and trial.delay_ns <= row_ns
    return meets


def bisect(run, predicate, lo, hi, resolution, known):
    """Lowest amplitude in [lo, hi] where predicate holds, on a log scale, until hi/lo < 1 + resolution.

    run(amp) returns a Trial; known maps amp -> Trial already run (checked at lo and hi first).
    Returns a Threshold: '=' at the final hi (its trial's delay attached), '<' lo if lo already
    holds, '>' hi if hi does not.
    """
    if predicate(known[lo]):
        return Threshold(lo, "<")
    if not predicate(known[hi]):
        return Threshold(hi, ">")
    # start from what earlier searches showed (monotonic response assumed)
    low = max(amp for amp, trial in known.items() if lo <= amp <= hi and not predicate(trial))
    high = min(amp for amp, trial in known.items() if lo <= amp <= hi and predicate(trial))
    while high / low >= 1 + resolution:
        middle = math.sqrt(low * high)
        if middle not in known:
            known[middle] = run(middle)
        if predicate(known[middle]):
            high = middle
        else:
            low = middle
    return Threshold(high, "=", known[high].delay_ns)


def search_polarity(deck, pol, args, settings, work):
    """trip_v and meets_v (Thresholds) for one polarity."""
    def run(amp):
        try:
            return simulate(deck, amp, pol, work / f"{SIGNS[pol]}_{amp:.9g}", settings)
        except BisectError:
            settings["stop"].set()  # the other polarity starts no new trial
            raise

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {amp: pool.submit(run, amp) for amp in (args.lo, args.hi)}
    raise_first(futures.values())
    known = {amp: future.result() for amp, future in futures.items()}
    trip_v = bisect(run, trips, args.lo, args.hi, args.resolution, known)
    meets_v = bisect(run, meets_row(args.row_ns), args.lo, args.hi, args.resolution, known)
    return {"trip_v": trip_v, "meets_v": meets_v, "hi_trial": known[args.hi]}


def raise_first(futures):
    """Raise the failure of finished futures, a real one before a trial stopped because of it."""
    errors = [future.exception() for future in futures if future.exception()]
    errors = [err for err in errors if not isinstance(err, Stopped)] or errors
    if errors:
        raise errors[0]


# worst of several

def worst_key(threshold):
    # open above the bracket (value unknown, maybe far above) ranks above any found value
    return (threshold.relation == ">", threshold.value, RANK[threshold.relation])


def worst(results):
    """The worst (highest threshold) of several results: returns (where, Threshold).

    results: a dict or (where, value) pairs, value a Threshold or a number. The answer does not
    depend on the order of the inputs: among equal thresholds the name first in sort order wins.
    """
    pairs = list(results.items()) if isinstance(results, dict) else list(results)
    names = [where for where, _ in pairs]
    if not pairs:
        raise BisectError("nothing to combine")
    if len(set(names)) != len(names):
        raise BisectError(f"a result named twice: {sorted(names)}")
    items = sorted((where, value if isinstance(value, Threshold) else Threshold(float(value)))
                   for where, value in pairs)
    return max(items, key=lambda item: worst_key(item[1]))  # max keeps the first of equals


FIGURE_LINE = re.compile(r'^\s*"?(\w+)\s*(=|<|>)\s*([-+0-9.eE]+)')


def read_figures(text):
    """{name: Threshold} from a bisection's printed output (figure and open-bracket lines)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = Threshold(float(match.group(3)), match.group(2))
    return found


def worst_main(argv):
    parser = argparse.ArgumentParser(prog="amp_search.py worst",
                                     description="worst threshold over saved bisection outputs")
    parser.add_argument("inputs", nargs="+", metavar="NAME=FILE", help="a corner name and its amp_search.py output")
    parser.add_argument("--figure", default="meets_v", choices=("trip_v", "meets_v"))
    args = parser.parse_args(argv)
    results = {}
    for item in args.inputs:
        name, sep, file = item.partition("=")
        if not sep or not name:
            parser.error(f"expected NAME=FILE, got {item!r}")
        try:
            figures = read_figures(Path(file).read_text())
        except OSError as err:
            raise BisectError(f"cannot read {file}: {err}")
        polarities = [sign for sign in SIGNS.values() if f"{args.figure}_{sign}" in figures]
        if not polarities:
            raise BisectError(f"{file}: no {args.figure}_pos or {args.figure}_neg")
        for sign in polarities:
            results[f"{name} {sign}"] = figures[f"{args.figure}_{sign}"]
    where, threshold = worst(results)
    print(threshold.text(args.figure))
    print(f"{args.figure} worst at {where}")
    return 0


# CLI

def parse_args(argv):
    parser = argparse.ArgumentParser(prog="amp_search.py", description=__doc__.split("\n")[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--pol", choices=("1", "-1", "both"), default="both")
    parser.add_argument("--lo", type=float, default=0.25, help="bracket low end, V (must not trip)")
    parser.add_argument("--hi", type=float, default=3.0, help="bracket high end, V (must trip)")
    parser.add_argument("--resolution", type=float, default=0.02, help="stop when hi/lo < 1 + this")
    parser.add_argument("--row-ns", type=float, default=30.0, help="delay row for meets_v, ns")
    parser.add_argument("--f", type=float, default=60e6, help="ringing frequency, Hz")
    parser.add_argument("--theta", type=float, default=1e7, help="damping, 1/s")
    parser.add_argument("--min-rail", type=float, default=0.5,
                        help="the flag is read only where v(vdd_pin) - v(vss_pin) is at least this, V")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds per trial")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, 1 to 4")
    parser.add_argument("--allow-open", action="store_true", help="report a threshold outside the bracket, exit 0")
    parser.add_argument("--work", type=Path, help="run folders go here (default: a temporary folder, "
                        "removed after a clean run)")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command (default ngspice)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")
    if not 0 < args.lo < args.hi:
        parser.error("need 0 < --lo < --hi")
    if args.resolution <= 0 or args.timeout <= 0 or args.f <= 0 or args.theta <= 0:
        parser.error("--resolution, --timeout, --f and --theta must be positive")
    return args


def bracket_failures(pol, result, args):
    """Plain sentences for each search whose threshold fell outside the bracket."""
    lines = []
    trip_v, meets_v, hi_trial = result["trip_v"], result["meets_v"], result["hi_trial"]
    if trip_v.relation == "<":
        lines.append(f"pol {pol:+d}: trips already at lo {args.lo:g} V")
    if trip_v.relation == ">":
        lines.append(f"pol {pol:+d}: no trip at hi {args.hi:g} V")
    elif meets_v.relation == ">":
        lines.append(f"pol {pol:+d}: delay {hi_trial.delay_ns:.1f} ns at hi {args.hi:g} V misses the "
                     f"{args.row_ns:g} ns row")
    elif meets_v.relation == "<":
        lines.append(f"pol {pol:+d}: meets the {args.row_ns:g} ns row already at lo {args.lo:g} V")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "worst":
            return worst_main(argv[1:])
        return bisect_main(argv)
    except BisectError as err:
        print(f"amp_search.py: error: {err}", file=sys.stderr)
        return 1


def bisect_main(argv):
    args = parse_args(argv)
    if not args.deck.is_file():
        raise BisectError(f"no deck {args.deck}")
    text = args.deck.read_text()
    deck_with(text, 1.0, 1)  # check the amp line before any run
    polarities = [1, -1] if args.pol == "both" else [int(args.pol)]
    settings = {
        "text": text,
        "tp": first_peak_time(args.f, args.theta),
        "min_rail": args.min_rail,
        "timeout": args.timeout,
        "ngspice": args.ngspice.split(),
        "slots": threading.BoundedSemaphore(args.jobs),
        "stop": threading.Event(),
    }
    work = args.work or Path(tempfile.mkdtemp(prefix="bisect_"))
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(polarities)) as pool:
        futures = {pol: pool.submit(search_polarity, args.deck, pol, args, settings, work) for pol in polarities}
    errors = [future.exception() for future in futures.values() if future.exception()]
    errors = [err for err in errors if not isinstance(err, Stopped)] or errors
    if errors:
        if not all(isinstance(err, BisectError) for err in errors):
            raise next(err for err in errors if not isinstance(err, BisectError))
        raise BisectError("\n".join(str(err) for err in errors) + f"\n(run folders kept in {work})")
    results = {pol: future.result() for pol, future in futures.items()}

    failures = []
    for pol in polarities:
        sign = SIGNS[pol]
        result = results[pol]
        print(result["trip_v"].text(f"trip_v_{sign}"))
        print(result["meets_v"].text(f"meets_v_{sign}"))
        if result["meets_v"].relation == "=":
            print(f"delay_ns_{sign} = {result['meets_v'].delay_ns:.2f}")
        failures += bracket_failures(pol, result, args)
    for figure in ("trip_v", "meets_v"):
        where, threshold = worst({f"pol {pol:+d}": results[pol][figure] for pol in polarities})
        print(threshold.text(figure))
        print(f"{figure} worst at {where}")
    if failures:
        for line in failures:
            print(f"bracket: {line}", file=sys.stderr)
        if not args.allow_open:
            print(f"amp_search.py: error: threshold outside the bracket [{args.lo:g}, {args.hi:g}] V "
                  "(--allow-open reports it and exits 0)", file=sys.stderr)
            return 1
    if args.work is None:
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
