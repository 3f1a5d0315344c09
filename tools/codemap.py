"""Code map: per corner, the trim code the start-up search fails at and keeps, the minimum
detected amplitude at codes 0, 15 and the kept one, and whether the kept code holds settled.

Usage:
    codemap.py [--corners tt,ss_cold,...] [--jobs N] [--out build/codemap] [--doc doc/codemap.md]

Per corner: the whole-circuit quiet bench through signoff (the search once); the first failing
code from its settle_cycles (17 + 3k rising edges after rst_n for a first failure at code k, 62
for none; kept = max(k - 2, 0)); tools/amp_search.py on bench/codemap_core.sp at codes 0, 15 and the
kept one; the kept code's armed state from an operating point and 10 ms from it. Every failure is
written into the map, which is written even when a step fails; the exit code is then 1. At most
--jobs simulations run at once (one ngspice each).
"""
import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import amp_search

ROOT = Path(__file__).resolve().parents[1]
DECK_NAME = "bench/codemap_core.sp"
TEMPLATE = ROOT / DECK_NAME
LIMITS = ROOT / "signoff" / "tripwire.limits.toml"
CONFIG = "signoff/tripwire.toml"
NETLISTS = ["spice/tripwire.spice", "spice/tw_core.spice", "spice/tw_reset.spice", "spice/tw_schmitt.spice"]
BENCHES = ["bench/quiet.sp", "bench/harness.inc", "bench/tw_search_logic.inc", "bench/flag.inc", "bench/code.inc",
           "rtl/tw_search.sv"]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]

# search count (rtl/tw_search.sv): rising clock edges after rst_n until done
EDGES_FIRST = 17
EDGES_PER_CODE = 3
EDGES_NONE = 62
BACKOFF = 2
# done rises on the falling edge after the last counted rising edge; rst_n rises
# 1 us after an edge, so settle_cycles = edges + 0.4 plus buffer delays
EDGE_FRACTION = (0.3, 0.6)

BRACKET = (0.25, 3.0)
RESOLUTION = 0.02
ROW_NS = 30.0
# the kit's start-up settings, as signoff runs sky130 (the bisection tool's own start-up file lacks them)
NGSPICE = ["ngspice", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck"]
HOLD_VECTORS = ("vdd_pin", "vss_pin", "xdut.a", "xdut.b", "xdut.c", "xdut.d")

FIGURE = re.compile(r'^\s*"?(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*"?\s*$')
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
OP_FALLBACK = re.compile(r"transient op|timestep too small|singular matrix", re.IGNORECASE)
ROW_LINE = re.compile(r"^row (\w+), (.*)$")
NOT_ARMED = re.compile(r"amp (\S+) V pol ([-+]\d) \([^)]*\): not armed")


tool = amp_search


class MapError(Exception):
    """A step of the map that could not give its figure."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    quiet: dict = field(default_factory=dict)
    first_fail: int | None = -1  # -1: not measured, None: no code failed
    kept: int | None = None
    thresholds: dict = field(default_factory=dict)
    status: dict = field(default_factory=dict)
    hold: dict | None = None
    failures: list = field(default_factory=list)
    not_run: list = field(default_factory=list)
    times: dict = field(default_factory=dict)

    def label(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


# reading

def read_corners(path=LIMITS):
    """{name: Corner} from the locked limits file."""
    data = tomllib.loads(Path(path).read_text())
    return {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
            for c in data.get("corner", [])}


def read_figures(text):
    """{name: [values]} of every `name = number` line, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def one_figure(figures, name):
    values = figures.get(name)
    if not values:
        raise MapError(f"no `{name} = ` line")
    if len(set(values)) != 1:
        raise MapError(f"`{name}` printed with different values {values}")
    return values[0]


def first_failing_code(settle_cycles):
    """(first failing code or None, kept code) from the search's settle_cycles."""
    edges = math.floor(settle_cycles)
    fraction = settle_cycles - edges
    if not EDGE_FRACTION[0] <= fraction <= EDGE_FRACTION[1]:
        raise MapError(f"settle_cycles {settle_cycles:g} does not fall half a cycle after a rising edge")
    if edges == EDGES_NONE:
        return None, 0
    code, rest = divmod(edges - EDGES_FIRST, EDGES_PER_CODE)
    if rest or not 0 <= code <= 15:
        raise MapError(f"settle_cycles {settle_cycles:g}: {edges} edges fits no first failing code "
                       f"({EDGES_FIRST} + {EDGES_PER_CODE}k, or {EDGES_NONE} for none)")
    return code, max(code - BACKOFF, 0)


def spec_corners(config=ROOT / CONFIG):
    """{row name: corners or None} of the rows on the quiet bench (the configuration and its includes)."""
    rows = {}
    paths = [Path(config)]
    while paths:
        data = tomllib.loads(paths.pop().read_text())
        if "include" in data:
            paths.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            if spec.get("figure", "").startswith("quiet.") and not spec.get("samples"):
                rows[spec["name"]] = spec.get("corners")
    return rows


# decks

def corner_deck(template, corner, code, hold, pdk_root, root=ROOT):
    """The template with its corner lines, code and mode set, and $ROOT, $PDK_ROOT written out."""
    swaps = [
        (r"^(\.include \$PDK_ROOT/sky130A/libs\.tech/combined/continuous/parameters_fet_)\w+(\.spice)$",
         rf"\g<1>{corner.process}\g<2>"),
        (r"^(\.include \$PDK_ROOT/sky130A/libs\.tech/combined/corners/)\w+(\.spice)$",
         rf"\g<1>{corner.process}\g<2>"),
        (r"^\.temp\s+\S+$", f".temp {corner.temp:g}"),
        (r"^\.param vdd=\S+$", f".param vdd={corner.vdd:g}"),
        (r"^\.param code=\S+ hold=\S+$", f".param code={code:d} hold={int(hold):d}"),
    ]
    text = template
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise MapError(f"template: {count} lines match {pattern!r}, need exactly one")
    return text.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root))


def check_models(corner, pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    for path in (combined / "continuous" / f"parameters_fet_{corner.process}.spice",
                 combined / "corners" / f"{corner.process}.spice"):
        if not path.is_file():
            raise MapError(f"no model file {path}")


# steps

def log(text):
    print(f"codemap: {text}", file=sys.stderr, flush=True)


def run_quiet(corner, out):
    """Whole-circuit search at the corner: figures into corner.quiet, first failing and kept code."""
    folder = out / f"quiet_{corner.name}"
    shutil.rmtree(folder, ignore_errors=True)
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    command = ["signoff", "sim", CONFIG, "quiet", "--corner", corner.name, "--schematic", "--samples", "0",
               "-j", "1", "--out", str(where)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / corner.name).mkdir(parents=True, exist_ok=True)
    (out / corner.name / "quiet.out").write_text(result.stdout + result.stderr)
    # --corner runs every row here; a row the limits give to other corners only is not judged
    rows = spec_corners()
    unmet, skipped, causes = [], [], {}
    for line in result.stdout.splitlines():
        match = ROW_LINE.match(line.strip())
        if not match or match.group(2).startswith("met"):
            continue
        name, verdict = match.groups()
        if rows.get(name) is not None and corner.name not in rows[name]:
            skipped.append(name)
        elif verdict.startswith("not measured: "):
            causes.setdefault(verdict[len("not measured: "):], []).append(name)
        else:
            unmet.append(f"quiet: row {name}, {verdict}")
    unmet += [f"quiet: rows {', '.join(names)} not measured: {cause}" for cause, names in causes.items()]
    if result.returncode != 0 and not unmet and not skipped:
        unmet.append(f"quiet: signoff sim exit code {result.returncode}: "
                     + " / ".join(tool.tail(result.stdout + result.stderr, 3).splitlines()))
    corner.failures += unmet
    logs = sorted(folder.glob("spec/quiet/*/run.log"))
    if len(logs) != 1:
        raise MapError(f"quiet: {len(logs)} run.log files under {where}, expected one")
    figures = read_figures(logs[0].read_text(errors="replace"))
    for name in ("settle_cycles", "code", "ring_trips", "ramp_trips", "idle_trips", "idd_na", "a_v", "d_v"):
        if figures.get(name):
            corner.quiet[name] = figures[name][-1]
    try:
        settle = one_figure(figures, "settle_cycles")
        printed = int(round(one_figure(figures, "code")))
    except MapError as err:
        raise MapError(f"quiet: {err}: no first failing or kept code")
    corner.kept = printed
    corner.first_fail, kept = first_failing_code(settle)
    if kept != printed:
        corner.failures.append(f"quiet: the count gives kept code {kept} (settle_cycles {settle:g}), "
                               f"the bench printed code {printed}; the printed code is mapped")


def run_bisect(corner, code, out, pdk_root):
    """Minimum detected amplitude at a code, both polarities: {figure: Threshold}."""
    folder = out / corner.name
    deck = folder / f"core_code_{code}.sp"
    deck.write_text(corner_deck(TEMPLATE.read_text(), corner, code, False, pdk_root))
    work = folder / f"bisect_code_{code}"
    shutil.rmtree(work, ignore_errors=True)
    command = [sys.executable, str(ROOT / "tools" / "amp_search.py"), str(deck), "--pol", "both",
               "--lo", f"{BRACKET[0]:g}", "--hi", f"{BRACKET[1]:g}", "--resolution", f"{RESOLUTION:g}",
               "--row-ns", f"{ROW_NS:g}", "--jobs", "1", "--allow-open", "--work", str(work),
               "--ngspice", " ".join(NGSPICE)]
    with open(folder / f"bisect_code_{code}.log", "w") as progress:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=progress, text=True)
    (folder / f"bisect_code_{code}.out").write_text(result.stdout)
    if result.returncode != 0:
        text = (folder / f"bisect_code_{code}.log").read_text(errors="replace")
        shown = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
        unarmed = NOT_ARMED.findall(text)
        if unarmed:
            corner.status[code] = "not armed"
            trials = ", ".join(f"{amp} V pol {pol}" for amp, pol in unarmed)
            raise MapError(f"bisect at code {code}: the cell was not armed 1 ms after release (flag low "
                           f"before the burst in the trials at {trials}); run folders in {shown}")
        corner.status[code] = "run failed"
        errors = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("trial ")]
        errors = [line for line in errors if not line.startswith("(run folders kept")]
        raise MapError(f"bisect at code {code}: " + " ".join(errors[-4:]).replace("amp_search.py: error: ", "")
                       + f"; run folders in {shown}")
    figures = tool.read_figures(result.stdout)
    wanted = [f"{figure}_{sign}" for figure in ("trip_v", "meets_v") for sign in ("pos", "neg")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MapError(f"bisect at code {code}: no {', '.join(missing)} in its output")
    for line in (folder / f"bisect_code_{code}.log").read_text().splitlines():
        if line.startswith("bracket: "):
            corner.failures.append(f"bisect at code {code}: open bracket, {line[9:]}")
    return {name: figures[name] for name in wanted}


def run_hold(corner, code, out, pdk_root):
    """Operating point from the armed guess at the code, 10 ms from it: B's maximum and the last levels."""
    folder = out / corner.name / f"hold_code_{code}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "hold.sp").write_text(corner_deck(TEMPLATE.read_text(), corner, code, True, pdk_root))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(NGSPICE + ["-b", "-r", "hold.raw", "hold.sp"], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "hold.log").write_text(text)
    if result.returncode != 0:
        raise MapError(f"hold at code {code}: ngspice exit code {result.returncode}: {tool.tail(text, 3)}")
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line) or OP_FALLBACK.search(line)]
    if bad:
        raise MapError(f"hold at code {code}: ngspice printed: {'; '.join(bad[:4])}")
    try:
        data = tool.read_raw(folder / "hold.raw", HOLD_VECTORS)
    except tool.BisectError as err:
        raise MapError(f"hold at code {code}: {err}")
    if data["time"][-1] < 10e-3 * (1 - 1e-6):
        raise MapError(f"hold at code {code}: run ended at {data['time'][-1]:g} s, not 10 ms")
    vss = data["vss_pin"]
    node = {name: data[f"xdut.{name}"] - vss for name in "abcd"}
    if node["b"][0] >= corner.vdd / 4 or node["a"][0] <= corner.vdd / 2:
        raise MapError(f"hold at code {code}: the operating point is not the armed state (A {node['a'][0]:.3f} V, "
                       f"B {node['b'][0]:.3f} V): the guess was lost, so the hold is not judged")
    b_max = float(node["b"].max())
    return {"code": code, "holds": b_max < corner.vdd / 4, "b_max": b_max,
            "start": {name: float(wave[0]) for name, wave in node.items()},
            "settled": {name: float(wave[-1]) for name, wave in node.items()}}


# the run

class Runner:
    """A pool of simulation slots; each task runs one ngspice at a time."""

    def __init__(self, jobs):
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.lock = threading.Lock()
        self.pending = 0
        self.idle = threading.Condition(self.lock)

    def submit(self, corner, what, work, then=None):
        with self.lock:
            self.pending += 1
        self.pool.submit(self._run, corner, what, work, then)

    def _run(self, corner, what, work, then):
        start = time.monotonic()
        log(f"{corner.name}: {what} started")
        try:
            work()
            log(f"{corner.name}: {what} done")
        except MapError as err:
            corner.failures.append(str(err))
            log(f"{corner.name}: {what} failed: {err}")
        except Exception as err:  # a fault of this script still lands in the map
            corner.failures.append(f"{what}: {type(err).__name__}: {err}")
            log(f"{corner.name}: {what} failed: {type(err).__name__}: {err}")
        finally:
            corner.times[what] = time.monotonic() - start
        try:
            if then:
                then()
        finally:
            with self.lock:
                self.pending -= 1
                self.idle.notify_all()

    def wait(self):
        with self.lock:
            while self.pending:
                self.idle.wait()
        self.pool.shutdown()


def map_corners(corners, out, jobs, pdk_root):
    runner = Runner(jobs)

    def bisect_at(corner, code):
        def work():
            corner.thresholds[code] = run_bisect(corner, code, out, pdk_root)
        return work

    def after_quiet(corner):
        def then():
            if corner.kept is None:
                corner.not_run.append("bisection at the kept code and the settled hold: quiet gave no kept code")
                return
            if corner.kept not in (0, 15):
                runner.submit(corner, f"bisect code {corner.kept}", bisect_at(corner, corner.kept))

            def hold():
                corner.hold = run_hold(corner, corner.kept, out, pdk_root)
            runner.submit(corner, f"hold code {corner.kept}", hold)
        return then

    for corner in corners:
        shutil.rmtree(out / corner.name, ignore_errors=True)
        (out / corner.name).mkdir(parents=True)
        try:
            check_models(corner, pdk_root)
        except MapError as err:
            corner.failures.append(str(err))
            corner.not_run.append("every step: the corner's models are missing")
            continue
        runner.submit(corner, "quiet", lambda corner=corner: run_quiet(corner, out), after_quiet(corner))
    for corner in corners:
        if not corner.not_run:
            for code in (0, 15):
                runner.submit(corner, f"bisect code {code}", bisect_at(corner, code))
    runner.wait()


# the map

def threshold_text(threshold):
    if threshold is None:
        return "not measured"
    if threshold.relation == "=":
        return f"{threshold.value:.3f}"
    return f"{threshold.relation} {threshold.value:g}"


def corner_table(corner):
    quiet = corner.quiet
    if corner.first_fail == -1:
        first = "not measured"
    else:
        first = "none" if corner.first_fail is None else str(corner.first_fail)
        first += f" (settle_cycles {quiet['settle_cycles']:.1f})"
    kept = "not measured" if corner.kept is None else str(corner.kept)
    if corner.hold:
        levels = ", ".join(f"{name.upper()} {value:.3f}" for name, value in corner.hold["settled"].items())
        hold = (f"{'yes' if corner.hold['holds'] else 'no'}: B at most {corner.hold['b_max']:.3f} V "
                f"(limit {corner.vdd / 4:.3f} V); at 10 ms {levels} V")
    else:
        hold = "not judged" if corner.kept is not None else "not run"
    lines = [f"## {corner.name} ({corner.label()})", "",
             "| item | value |", "|---|---|",
             f"| first failing code in the hold window | {first} |",
             f"| kept code | {kept} |",
             f"| kept code holds settled (10 ms) | {hold} |"]
    if quiet:
        lines.append("| quiet figures | " + ", ".join(f"{name} {value:.4g}" for name, value in quiet.items()) + " |")
    lines += ["", "Minimum detected amplitude, V (first peak on VDD; meets_v: flag low within "
              f"{ROW_NS:g} ns of the first peak):", "",
              "| code | trip_v + | trip_v - | meets_v + | meets_v - |", "|---|---|---|---|---|"]
    codes = [(0, "0, before calibration"), (15, "15")]
    if corner.kept is not None:
        codes.append((corner.kept, f"{corner.kept}, kept: after calibration"))
    for code, name in codes:
        found = corner.thresholds.get(code, {})
        cells = [threshold_text(found.get(f"{figure}_{sign}")) if found else corner.status.get(code, "not measured")
                 for figure in ("trip_v", "meets_v") for sign in ("pos", "neg")]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def file_hash(path):
    return hashlib.sha1((ROOT / path).read_bytes()).hexdigest()[:10]


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError:
        return "ngspice not found"
    match = re.search(r"ngspice-\S+", text)
    return match.group(0) if match else "ngspice (version not printed)"


def write_map(path, corners, asked, command, taken, elapsed, hashes, changed):
    lines = ["# Code map", "",
             f"Generated by tools/codemap.py (`make codemap`); not edited by hand. Taken {taken}, "
             f"{elapsed / 60:.0f} min wall time, {ngspice_version()}.", "",
             f"Command: `{command}`.", "",
             "Schematic netlists (sha1 of the files at the start of the run): "
             + ", ".join(f"{name} {hashes[name]}" for name in NETLISTS)
             + f"; deck template {DECK_NAME} {hashes[DECK_NAME]}; the search's bench and logic "
             + ", ".join(f"{name} {hashes[name]}" for name in BENCHES) + ". All figures are schematic.", "",
             "What was run, per corner:", "",
             f"- The search: `signoff sim {CONFIG} quiet --corner C --schematic --samples 0 -j 1 "
             "--out build/codemap/quiet_C` (schematic netlists, the nominal quiet rows, no mismatch samples). The first failing code in the hold window "
             f"comes from settle_cycles: {EDGES_FIRST} + {EDGES_PER_CODE}k rising clock edges after rst_n "
             f"for a first failure at code k, {EDGES_NONE} for none; kept = max(k - {BACKOFF}, 0), none: 0, "
             "checked against the code quiet prints.",
             f"- Minimum detected amplitude: tools/amp_search.py on bench/codemap_core.sp, both polarities, "
             f"bracket {BRACKET[0]:g} to {BRACKET[1]:g} V, resolution {RESOLUTION * 100:g} %. The analog top "
             "alone with kit buffers on RST and the code lines: power-up, a 40 us clearing reset, the code "
             "5 us after release, one 60 MHz burst (theta 1e7 /s, VSS a quarter 10 ns later) 1 ms after "
             "release. Codes 0 and 15, and the kept code (before and after calibration: code 0 and the "
             "kept code).",
             "- Settled hold: an operating point from the armed state (A high, B 0, C high, D low) at the "
             "kept code, gmin 1e-15, then 10 ms at a 500 ns maximum step; holds if B stays below VDD/4. "
             "Levels are against VSS at the pin.",
             f"- ngspice runs of the deck: `{' '.join(NGSPICE)} -b`, one thread, as signoff starts ngspice "
             "for sky130.", ""]
    for corner in corners:
        lines += corner_table(corner) + [""]
        lines.append("Wall time: " + ", ".join(f"{what} {seconds / 60:.1f} min"
                                               for what, seconds in corner.times.items()) + ".")
        lines.append("")
    lines += ["## Failures", ""]
    failures = [f"- {name} changed during the run: the figures may mix two versions of it" for name in changed]
    failures += [f"- {corner.name}: {text}" for corner in corners for text in corner.failures]
    lines += failures or ["None."]
    lines += ["", "## Not run", ""]
    skipped = [f"- {corner.name}: {text}" for corner in corners for text in corner.not_run]
    others = [name for name in CORNERS if name not in asked]
    if others:
        skipped.append(f"- corners not asked for in this run: {', '.join(others)}")
    skipped.append("- extracted netlists and mismatch samples: the map is schematic and nominal")
    lines += skipped
    Path(path).write_text("\n".join(lines) + "\n")


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="codemap.py", description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once, 1 to 4")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "codemap")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "codemap.md")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")
    return args


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse_args(argv)
    known = read_corners()
    asked = [name.strip() for name in args.corners.split(",") if name.strip()]
    unknown = [name for name in asked if name not in known]
    if unknown or not asked:
        print(f"codemap.py: error: unknown corners {unknown}; known: {', '.join(known)}", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root).is_dir():
        print("codemap.py: error: PDK_ROOT is not set to a folder", file=sys.stderr)
        return 2
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    corners = [known[name] for name in asked]
    command = "python3 tools/codemap.py" + (f" --corners {','.join(asked)}" if asked != CORNERS else "")
    taken = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    start = time.monotonic()
    hashes = {name: file_hash(name) for name in NETLISTS + [DECK_NAME] + BENCHES}
    map_corners(corners, out, args.jobs, pdk_root)
    changed = [name for name, value in hashes.items() if file_hash(name) != value]
    elapsed = time.monotonic() - start
    write_map(args.doc, corners, asked, command, taken, elapsed, hashes, changed)
    for name in changed:
        print(f"failure: {name} changed during the run")
    for corner in corners:
        if corner.hold:
            levels = " ".join(f"{name.upper()}={value:.4f}" for name, value in corner.hold["settled"].items())
            print(f"{corner.name}: settled at code {corner.hold['code']}: {levels} V, "
                  f"B max {corner.hold['b_max']:.4f} V, holds {'yes' if corner.hold['holds'] else 'no'}")
        for text in corner.failures:
            print(f"{corner.name}: failure: {text}")
    print(f"codemap: {args.doc} written, {elapsed / 60:.1f} min")
    return 1 if changed or any(corner.failures for corner in corners) else 0


if __name__ == "__main__":
    sys.exit(main())
