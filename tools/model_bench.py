"""Model bench: the search once, the cell aged once, core bisections, the fit, the SV model's bisections.

Runs as a signoff command bench from the project root at one corner. It writes its decks into
$SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner, options) and $SIGNOFF_NETLIST (the three
leaves) included, and exits non-zero when a simulation, a bisection, the fit or the model fails.
"""
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np
from spicelib import RawRead

import amp_search
import model_fit

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
AGE_DECK = ROOT / "bench" / "model_age.sp"
CORE_DECK = ROOT / "bench" / "model_core.sp"
MODEL_SOURCES = [ROOT / "model" / "tw_model.sv", ROOT / "bench" / "model_burst.sv"]
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FIT_F = (10e6, 40e6, 100e6, 300e6)
CHECK_F = (20e6, 60e6, 200e6)
POLARITIES = (1, -1)
BRACKET = (0.3, 4.0)
RESOLUTION = 0.005
MODEL_RESOLUTION = 1e-3
AGE_SPAN = "10n"  # the age deck's run past tb
JOBS = 7

INCLUDE_ROOT = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
OP_FALLBACK = re.compile(r"transient op|gmin stepping failed|source stepping failed", re.IGNORECASE)
# a co-simulator that did not load leaves the logic dead with only this warning
COSIM_FAULT = re.compile(r"mismatched XSPICE/co-simulator|cannot open|could not open", re.IGNORECASE)
LOGIC = ROOT / "build" / "logic" / "tw_search.vvp"
NODE_LINE = re.compile(r"^\s*([A-Za-z]\S*)\s+(.*)$")
EXTRACTED = re.compile(r"^\*\s+(\w+), extracted by", re.MULTILINE)
LEAVES = ("tw_core", "tw_reset", "tw_schmitt")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class BenchError(Exception):
    """A failure that stops the bench."""


STARTED = time.monotonic()


def log(text):
    """A progress line on stderr, with the seconds since the bench started."""
    print(f"model: {time.monotonic() - STARTED:6.1f} s: {text}", file=sys.stderr, flush=True)


# decks

def expand(path, root=ROOT):
    """The deck text with every `.include $ROOT/...` inlined (recursively) and $ROOT written out."""
    def inline(match):
        return expand(root / match.group(1), root)
    text = INCLUDE_ROOT.sub(inline, Path(path).read_text())
    return text.replace("$ROOT", str(root))


def compose(template, header, netlist, pdk_root, extra=""):
    """A whole deck: the template's title line, then models, cells, the template's body and extra lines."""
    title, _, body = expand(template).partition("\n")
    lines = [title,
             f".include {header}",
             f".include {Path(pdk_root) / STD_CELLS}",
             f".include {netlist}",
             body.rstrip().removesuffix(".end").rstrip(),
             extra.rstrip(),
             ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def set_params(text, **values):
    """The deck with each `.param NAME=` line that starts with one of the names rewritten."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {name}=\S+(.*)$", re.MULTILINE)
        text, count = pattern.subn(lambda match: f".param {name}={value}{match.group(1)}", text)
        if count != 1:
            raise BenchError(f"deck: {count} `.param {name}=` lines, need exactly one")
    return text


# ngspice

def ngspice(folder, deck_name, raw_name, timeout, op_fallback_ok=False):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    command = ["ngspice", "-b", "-r", raw_name, deck_name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder / deck_name}: ngspice timed out after {timeout:g} s")
    text = result.stdout + result.stderr
    (folder / (Path(deck_name).stem + ".log")).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{folder / deck_name}: ngspice exit code {result.returncode}: " + tail(text))
    bad = [line.strip() for line in text.splitlines()
           if amp_search.ERROR_LINE.search(line) or COSIM_FAULT.search(line) or (OP_FALLBACK.search(line) and not op_fallback_ok)]
    if bad:
        raise BenchError(f"{folder / deck_name}: ngspice printed: " + "; ".join(bad[:4]))
    return result.stdout


def tail(text, lines=4):
    """The last lines of a log on one line."""
    return " / ".join(amp_search.tail(text, lines).splitlines())


# the analog top's state

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (ports, [device lines])} for every .subckt in a netlist text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(line)
    return found


def device_nodes(line):
    """The nodes of one device line: instances, transistors, two-terminal parts."""
    words = [word.lower() for word in line.split()]
    kind = words[0][0]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    if kind == "m":
        return words[1:5]
    if kind in "crdl":
        return words[1:3]
    raise BenchError(f"netlist: no rule for the nodes of {line!r}")


def state_nodes(netlist_text, top_text, top="tripwire"):
    """Hierarchical names (xdut. ...) of every node inside the analog top and its three leaves."""
    cells = subcircuits(netlist_text)
    cells.update(subcircuits(top_text))
    if top not in cells:
        raise BenchError(f"netlist: no subcircuit {top}")
    ports, devices = cells[top]
    names = set()
    for line in devices:
        nodes = device_nodes(line)
        names.update(f"xdut.{node}" for node in nodes if node not in ports and node != "0")
        if line[0].lower() == "x":
            child = [word for word in line.split() if "=" not in word][-1].lower()
            if child not in cells:
                raise BenchError(f"netlist: no subcircuit {child} for {line.split()[0]}")
            child_ports, child_devices = cells[child]
            instance = line.split()[0].lower()
            for child_line in child_devices:
                names.update(f"xdut.{instance}.{node}" for node in device_nodes(child_line)
                             if node not in child_ports and node != "0")
    if not names:
        raise BenchError("netlist: no internal node in the analog top")
    return sorted(names)


def views_of(netlist_text):
    """{cell: 'extracted'} for each cell that signoff's netlist marks as extracted."""
    return {match.group(1).lower(): "extracted" for match in EXTRACTED.finditer(netlist_text)}


def read_vectors(path, names):
    """The transient plot's vectors of an ngspice raw file as numpy arrays, checked by amp_search.py's reader."""
    try:
        return amp_search.read_raw(path, names)
    except amp_search.BisectError as err:
        raise BenchError(str(err))


# the search and the age

def run_age(work, header, netlist, pdk_root, nodes, vdd, timeout, ages=()):
    """The search, then 1 ms aged: the kept code and every node level of the analog top at the burst time.

    With ages (s), the whole run is kept, and the levels at each age after done rises come too.
    """
    if not LOGIC.is_file():
        raise BenchError(f"no {LOGIC.relative_to(ROOT)}: build the search logic first (make logic)")
    folder = work / "age"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    probes = ["flag_n", "vdd_pin", "vss_pin", "done", "t0", "t1", "t2", "t3"]
    saves = " ".join(f"v({name})" for name in probes + nodes)
    deck = compose(AGE_DECK, header, netlist, pdk_root, extra=f".save {saves}")
    # amp 0: nothing happens after tb, where the levels are read; the run stops 10 ns on
    deck = set_params(deck, span=AGE_SPAN)
    if ages:
        deck, count = re.subn(r"^(\.tran \S+ \{tstop\}) \{tb-1u\} (\S+)$", r"\1 0 \2", deck, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{AGE_DECK.name}: no `.tran STEP {{tstop}} {{tb-1u}} MAX` line to keep the whole run")
    (folder / "age.sp").write_text(deck)
    log("search and age")
    # At ss, -40 C the 50 mV start of the power-up ramp has an operating point only by ngspice's
    # transient fallback; the search's clearing reset sets the cell before anything is read.
    stdout = ngspice(folder, "age.sp", "age.raw", timeout, op_fallback_ok=True)
    match = re.search(r"^tb = (\S+)$", stdout, re.MULTILINE)
    if not match:
        raise BenchError(f"{folder / 'age.sp'}: no `tb = SECONDS` line")
    tb = float(match.group(1))
    data = read_vectors(folder / "age.raw", probes + nodes)
    time_axis = data["time"]
    at = int(np.searchsorted(time_axis, tb * (1 - 1e-9)))
    if at >= len(time_axis) or abs(time_axis[at] - tb) > 1e-9:
        raise BenchError(f"{folder / 'age.raw'}: no time point at tb = {tb:g} s")
    vss = data["vss_pin"][at]
    rail = data["vdd_pin"][at] - vss
    if rail < 0.9 * vdd:
        raise BenchError(f"age: the supply is {rail:.3f} V at the end of the age, not {vdd:g} V")
    high = {name: data[name][at] - vss > rail / 2 for name in ("done", "flag_n", "t0", "t1", "t2", "t3")}
    if not high["done"]:
        raise BenchError("age: the search had not ended 1 ms before the burst time")
    if not high["flag_n"]:
        raise BenchError("age: the flag is low after the search: the cell is not armed")
    code = sum(1 << bit for bit in range(4) if high[f"t{bit}"])
    levels = {name: float(data[name][at]) for name in nodes}

    aged = {}
    if ages:
        done = data["done"] - data["vss_pin"]
        rises = np.flatnonzero((done[1:] > rail / 2) & (done[:-1] <= rail / 2))
        if len(rises) != 1:
            raise BenchError(f"age: done rose {len(rises)} times, expected once")
        t_done = time_axis[rises[0] + 1]
        for age in ages:
            index = int(np.searchsorted(time_axis, t_done + age))
            if index >= len(time_axis) or time_axis[index] > tb:
                raise BenchError(f"age: {age * 1e6:g} us after done is past the end of the age")
            aged[age] = ({name: float(data[name][index]) for name in nodes}, float(data["vss_pin"][index]),
                         float(time_axis[index] - t_done))
    return code, levels, float(vss), aged


# core bisections

def core_deck(f_hz, code, levels, header, netlist, pdk_root):
    """The core trial deck at f_hz and code, started from levels (.ic), or settled if levels is None."""
    text = set_params(expand(CORE_DECK), f=f"{f_hz:g}", code=str(code))
    title, _, body = text.partition("\n")
    if levels is None:
        # Newton gets 1000 iterations from the armed guess, as in the code map's settled hold:
        # gmin stepping loses the guess and can land in the tripped state
        start = ["* settled: operating point from the armed state", ".option itl1=1000",
                 ".nodeset v(xdut.a)={vdd} v(xdut.b)=0 v(xdut.c)={vdd} v(xdut.d)=0"]
    else:
        start = ["* aged node levels"] + [f".ic v({name})={value:.6g}" for name, value in levels.items()]
    lines = [title, f".include {header}", f".include {Path(pdk_root) / STD_CELLS}", f".include {netlist}",
             body.rstrip().removesuffix(".end").rstrip(), *start, ".end"]
    return "\n".join(lines) + "\n"


def core_folder(work, f_hz, deck_text):
    """A fresh folder for the core's bisections at one frequency, holding their deck core.sp."""
    folder = Path(work) / f"core_{f_hz / 1e6:g}MHz"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "core.sp").write_text(deck_text)
    return folder


def run_core(folder, f_hz, pol, timeout):
    """trip_v of the core at one frequency and polarity, from tools/amp_search.py on folder's core.sp."""
    sign = "pos" if pol > 0 else "neg"
    command = [sys.executable, str(TOOLS / "amp_search.py"), str(folder / "core.sp"), f"--pol={pol:d}",
               "--lo", f"{BRACKET[0]:g}", "--hi", f"{BRACKET[1]:g}", "--resolution", f"{RESOLUTION:g}",
               "--row-ns", "1000", "--f", f"{f_hz:g}", "--jobs", "1", "--timeout", f"{timeout:g}",
               "--work", str(folder / "trials")]
    with open(folder / f"bisect_{sign}.log", "w") as progress:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=progress, text=True)
    (folder / f"bisect_{sign}.out").write_text(result.stdout)
    if result.returncode != 0:
        text = (folder / f"bisect_{sign}.log").read_text(errors="replace")
        raise BenchError(f"core bisection at {f_hz / 1e6:g} MHz, pol {pol:+d} failed: " + tail(text, 3))
    figures = dict(FIGURE.findall(result.stdout))
    try:
        return float(figures[f"trip_v_{sign}"])
    except KeyError as err:
        raise BenchError(f"core bisection at {f_hz / 1e6:g} MHz, pol {pol:+d}: no {err} in its output")


def run_cores(runs, jobs, timeout):
    """run_core for each key's (work folder, f_hz, deck text) at both polarities, jobs at once.

    Each polarity is a bisection of its own. The highest frequencies go first: their trials take
    the finest steps, and a slow bisection started last would run on alone. Returns {key: {pol: trip_v}}.
    """
    folders = {key: core_folder(work, f_hz, deck) for key, (work, f_hz, deck) in runs.items()}
    tasks = sorted(((key, pol) for key in runs for pol in POLARITIES), key=lambda task: -runs[task[0]][1])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(key, pol): pool.submit(run_core, folders[key], runs[key][1], pol, timeout) for key, pol in tasks}
    errors = [future.exception() for future in futures.values() if future.exception()]
    if errors:
        raise BenchError("; ".join(str(err) for err in errors))
    return {key: {pol: futures[(key, pol)].result() for pol in POLARITIES} for key in runs}


# the SV model

def build_model(work, params, code):
    folder = work / "model"
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tw_model_burst.vvp"
    overrides = [f"-Ptw_model_burst.{name}={value!r}" for name, value in (
        ("VTH_POS", params["vth_pos_v"]), ("VTH_NEG", params["vth_neg_v"]),
        ("TAU_POS", params["tau_pos_ns"]), ("TAU_NEG", params["tau_neg_ns"]), ("K_VSS", params["k_vss"]))]
    overrides.append(f"-Ptw_model_burst.CODE={code:d}")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tw_model_burst", "-o", str(binary),
               *overrides, *map(str, MODEL_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError("iverilog: " + tail(result.stdout + result.stderr))
    return binary


def model_trips(binary, f_hz, pol, amp):
    command = ["vvp", "-n", str(binary), f"+amp={amp:.9g}", f"+f={f_hz:.9g}", f"+pol={pol:d}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^tripped = ([01])$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1 or result.stderr.strip():
        raise BenchError(f"vvp at {amp:g} V, {f_hz / 1e6:g} MHz, pol {pol:+d}: " + tail(result.stdout + result.stderr))
    return found[0] == "1"


class ModelTrial(NamedTuple):
    tripped: bool
    delay_ns: None = None


def last_bracket(lo, hi, resolution, threshold):
    """The bracket in which tools/amp_search.py's bisection of [lo, hi] ends if trips start at threshold.

    It takes the same midpoints as that bisection, in the same floating-point steps, and keeps the
    side a response that trips from threshold up would keep.
    """
    low, high = lo, hi
    while high / low >= 1 + resolution:
        middle = math.sqrt(low * high)
        if middle >= threshold:
            high = middle
        else:
            low = middle
    return low, high


def model_threshold(binary, f_hz, pol, predicted=None):
    """Lowest amplitude at which the SV model trips, by the log bisection of tools/amp_search.py.

    With predicted (V, the fit's equations at the same parameters and code), the bisection is
    entered at the bracket it would end in if the SV model tripped from there up: a run at each
    end of it, one that must not trip and one that must, gives the bisection's own answer, as any
    midpoint of its path lies outside that bracket. Should either end disagree, the whole bisection
    runs. Returns (threshold, runs, whether the prediction held).
    """
    runs = []
    def run(amp):
        runs.append(amp)
        return ModelTrial(model_trips(binary, f_hz, pol, amp))
    lo, hi = BRACKET[0] / 10, BRACKET[1] * 10
    held = False
    if predicted is not None and lo < predicted <= hi:
        low, high = last_bracket(lo, hi, MODEL_RESOLUTION, predicted)
        ends = {low: run(low), high: run(high)}
        held = not ends[low].tripped and ends[high].tripped
        if held:
            found = amp_search.bisect(run, amp_search.trips, low, high, MODEL_RESOLUTION, ends)
    if not held:
        known = {lo: run(lo), hi: run(hi)}
        found = amp_search.bisect(run, amp_search.trips, lo, hi, MODEL_RESOLUTION, known)
    if found.relation != "=":
        raise BenchError(f"SV model at {f_hz / 1e6:g} MHz, pol {pol:+d}: threshold outside [{lo:g}, {hi:g}] V")
    return found.value, len(runs), held


def trim_step(source=MODEL_SOURCES[0]):
    """The share of each threshold that one code removes, from the SV model's TRIM_STEP."""
    match = re.search(r"parameter\s+real\s+TRIM_STEP\s*=\s*([0-9.eE+-]+)", Path(source).read_text())
    if not match:
        raise BenchError(f"{Path(source).name}: no `parameter real TRIM_STEP = NUMBER`")
    return float(match.group(1))


def predicted_thresholds(fitter, params, code, keys):
    """The fit's equations at the fitted parameters, trimmed by code as the SV model trims them."""
    share = 1.0 - trim_step() * code
    trimmed = fitter.Params(params["vth_pos_v"] * share, params["vth_neg_v"] * share,
                            params["tau_pos_ns"], params["tau_neg_ns"], params["k_vss"])
    return {key: fitter.threshold_scaled(trimmed, *key) for key in keys}


def error_pct(model, core):
    """Worst relative error of the model's thresholds against the core's, in percent."""
    if set(model) != set(core) or not core:
        raise BenchError("model and core thresholds are not at the same points")
    return max(abs(model[key] - core[key]) / core[key] * 100 for key in core)


# the bench

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (the bench runs under signoff)")
    return {name: os.environ[name] for name in names}


def write_points(path, thresholds):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["f_hz", "pol", "trip_v"])
        for (f_hz, pol), value in sorted(thresholds.items()):
            writer.writerow([f"{f_hz:g}", pol, f"{value:.6g}"])


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="model_bench.py", description=__doc__.split("\n")[0])
    parser.add_argument("--timeout", type=float, default=1200, help="seconds per ngspice run")
    parser.add_argument("--jobs", type=int, default=None,
                        help=f"core bisections at once (default: MODEL_BENCH_JOBS, else {JOBS})")
    args = parser.parse_args(argv)
    # signoff passes no option to a command bench: a shared machine sets the jobs here
    if args.jobs is None:
        jobs = os.environ.get("MODEL_BENCH_JOBS", "").strip() or str(JOBS)
        try:
            args.jobs = int(jobs)
        except ValueError:
            parser.error(f"MODEL_BENCH_JOBS: not a whole number: {jobs}")
    if args.jobs < 1:
        parser.error("the jobs must be at least 1")
    # more points for the datasheet's curve, outside the fit and the agreement figure
    extra = os.environ.get("MODEL_BENCH_EXTRA_MHZ", "").replace(",", " ").split()
    try:
        args.extra = tuple(float(value) * 1e6 for value in extra)
    except ValueError:
        parser.error(f"MODEL_BENCH_EXTRA_MHZ: not a list of numbers: {' '.join(extra)}")
    if any(f_hz <= 0 or f_hz in FIT_F + CHECK_F for f_hz in args.extra):
        parser.error("MODEL_BENCH_EXTRA_MHZ: each frequency must be positive and not one of the bench's own")
    # the settled catch, which then runs alone
    args.settled = bool(os.environ.get("MODEL_BENCH_SETTLED"))
    # arming ages for the age sweep, which then runs alone
    ages = os.environ.get("MODEL_BENCH_AGES_US", "").replace(",", " ").split()
    try:
        args.ages = tuple(float(value) * 1e-6 for value in ages)
    except ValueError:
        parser.error(f"MODEL_BENCH_AGES_US: not a list of numbers: {' '.join(ages)}")
    if any(age <= 0 for age in args.ages):
        parser.error("MODEL_BENCH_AGES_US: each age must be positive")
    return args


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return bench(args)
    except BenchError as err:
        print(f"model_bench.py: error: {err}", file=sys.stderr)
        return 1


def age_sweep(args, work, header, netlist, pdk_root, nodes, vdd):
    """Minimum detected amplitude at 60 MHz from the levels at each arming age, from one search."""
    code, _, _, aged = run_age(work, header, netlist, pdk_root, nodes, vdd, args.timeout, args.ages)
    print(f"code = {code}")
    results = run_cores({age: (work / f"age_{age * 1e6:g}us", 60e6,
                               core_deck(60e6, code, levels, header, netlist, pdk_root))
                         for age, (levels, _, _) in aged.items()}, args.jobs, args.timeout)
    record = []
    for age, (levels, vss, taken) in sorted(aged.items()):
        found = results[age]
        name = f"age_{age * 1e6:g}us"
        print(f"{name}_taken_us = {taken * 1e6:.4g}")
        print(f"{name}_a_v = {levels['xdut.a'] - vss:.4g}")
        print(f"{name}_d_v = {levels['xdut.d'] - vss:.4g}")
        for pol in POLARITIES:
            print(f"{name}_trip_v_{'pos' if pol > 0 else 'neg'} = {found[pol]:.4g}")
        record.append({"age_us": age * 1e6, "taken_us": taken * 1e6, "a_v": levels["xdut.a"] - vss,
                       "d_v": levels["xdut.d"] - vss, "trip_v": {str(pol): found[pol] for pol in POLARITIES}})
    (work / "age_sweep.json").write_text(json.dumps({"code": code, "ages": record}, indent=1))
    return 0


def settled_catch(args, work, header, netlist, pdk_root, nodes, vdd):
    """The core's 60 MHz threshold from the 1 ms aged levels and from the settled armed state."""
    code, levels, vss, _ = run_age(work, header, netlist, pdk_root, nodes, vdd, args.timeout)
    print(f"code = {code}")
    starts = {"aged": levels, "settled": None}
    results = run_cores({name: (work / name, 60e6, core_deck(60e6, code, start, header, netlist, pdk_root))
                         for name, start in starts.items()}, args.jobs, args.timeout)
    record = {"code": code}
    for name in starts:
        trial = read_vectors(work / name / "core_60MHz" / "trials" / f"pos_{BRACKET[0]:.9g}" / "trial.raw",
                             ["xdut.a", "xdut.d", "vss_pin"])
        a_v, d_v = (float(trial[node][0] - trial["vss_pin"][0]) for node in ("xdut.a", "xdut.d"))
        found = results[name]
        print(f"{name}_a_v = {a_v:.4g}")
        print(f"{name}_d_v = {d_v:.4g}")
        for pol in POLARITIES:
            print(f"{name}_trip_v_{'pos' if pol > 0 else 'neg'} = {found[pol]:.4g}")
        record[name] = {"a_v": a_v, "d_v": d_v, "trip_v": {str(pol): found[pol] for pol in POLARITIES}}
    (work / "settled_catch.json").write_text(json.dumps(record, indent=1))
    return 0


def bench(args):
    start = time.monotonic()
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    header, netlist, pdk_root = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["PDK_ROOT"]
    vdd = float(env["SIGNOFF_VDD"])
    netlist_text = Path(netlist).read_text()
    nodes = state_nodes(netlist_text, (ROOT / "spice" / "tripwire.spice").read_text())

    if args.ages:
        return age_sweep(args, work, header, netlist, pdk_root, nodes, vdd)
    if args.settled:
        return settled_catch(args, work, header, netlist, pdk_root, nodes, vdd)
    code, levels, vss, _ = run_age(work, header, netlist, pdk_root, nodes, vdd, args.timeout)
    print(f"code = {code}")
    print(f"a_v = {levels['xdut.a'] - vss:.4g}")
    print(f"d_v = {levels['xdut.d'] - vss:.4g}")

    log(f"core bisections at code {code}")
    frequencies = FIT_F + CHECK_F + args.extra
    results = run_cores({f_hz: (work, f_hz, core_deck(f_hz, code, levels, header, netlist, pdk_root))
                         for f_hz in frequencies}, args.jobs, args.timeout)
    core = {(f_hz, pol): value for f_hz, found in results.items() for pol, value in found.items()}
    for (f_hz, pol), value in sorted(core.items()):
        print(f"core_{f_hz / 1e6:g}mhz_{'pos' if pol > 0 else 'neg'}_v = {value:.4g}")
    print(f"core_60mhz_v = {max(core[(60e6, pol)] for pol in POLARITIES):.4g}")

    log("fit")
    fitter = model_fit
    points_file = work / "points.csv"
    write_points(points_file, {key: value for key, value in core.items() if key[0] in FIT_F})
    try:
        result = fitter.fit(fitter.read_points(points_file))
    except (fitter.PointsError, fitter.ModelError) as err:
        raise BenchError(f"fit: {err}")
    if not result.converged:
        raise BenchError(f"fit: stopped at {fitter.POLISH_STEPS} evaluations before converging")
    params = dict(zip(fitter.NAMES, result.params))
    for name, value in fitter.figures(result).items():
        print(f"{name} = {value:.5g}")
    for name in result.unset:
        log(f"fit: no point trips on the {name} side first; {name} is the lowest value the points allow")
    for name, value, low, high in zip(fitter.NAMES, result.params, fitter.LOWER, fitter.UPPER):
        if math.isclose(value, low, rel_tol=1e-3) or math.isclose(value, high, rel_tol=1e-3):
            log(f"fit: {name} at its bound {value:.5g}")

    log("SV model bisections")
    binary = build_model(work, params, code)
    checks = [(f_hz, pol) for f_hz in CHECK_F for pol in POLARITIES]
    keys = [(f_hz, pol) for f_hz in CHECK_F + args.extra for pol in POLARITIES]
    predicted = predicted_thresholds(fitter, params, code, keys)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        searched = dict(zip(keys, pool.map(lambda key: model_threshold(binary, *key, predicted[key]), keys)))
    model = {key: value for key, (value, _, _) in searched.items()}
    missed = [key for key, (_, _, held) in searched.items() if not held]
    log(f"SV model: {sum(runs for _, runs, _ in searched.values())} runs for {len(keys)} thresholds; the fit's "
        f"bracket held at {len(keys) - len(missed)}" + "".join(
            f"; missed at {f_hz / 1e6:g} MHz pol {pol:+d}, bisected whole" for f_hz, pol in missed))
    for (f_hz, pol), value in sorted(model.items()):
        print(f"model_{f_hz / 1e6:g}mhz_{'pos' if pol > 0 else 'neg'}_v = {value:.4g}")
    print(f"err_pct = {error_pct({key: model[key] for key in checks}, {key: core[key] for key in checks}):.3g}")
    views = ", ".join(f"{cell} {views_of(netlist_text).get(cell, 'schematic')}" for cell in LEAVES)
    (work / "model.json").write_text(json.dumps({
        "generated_by": "tools/model_bench.py, the model bench of signoff/tripwire.toml",
        "run": f"model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}: {views}",
        "code": code, "params": params,
        "core": [[f_hz, pol, value] for (f_hz, pol), value in sorted(core.items())],
        "model": [[f_hz, pol, value] for (f_hz, pol), value in sorted(model.items())]}, indent=1))
    log(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
