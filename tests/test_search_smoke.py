import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "search_smoke.sp"
LOGIC = ROOT / "bench" / "tw_search_logic.inc"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VVP = ROOT / "build" / "logic" / "tw_search.vvp"

PERIOD = 10e-6
THRESHOLD = 0.9
NEVER = 16
SETTLE_LIMIT = 64
CLEARING = 4
VERDICT = 6  # rising edges from a release into the kept code to the armed verdict
SIGNALS = ["clk", "rst_n", "rearm", "flag_n", "det_rst", "t0", "t1", "t2", "t3", "done", "armed",
           "armed_valid", "event_n"]

# The code lines and det_rst switch on the same clock edge through kit
# buffers, tens of ps apart. Clock edges reach the logic a few ns late
# where ngspice steps over the end of the ramp (50 ns maximum step).
SKEW = 0.5e-9
JITTER = 20e-9
STEP_LIMIT = 60e-9
# the flag to event_n path: input bridge, 1 ns co-simulation delay, buffer
THROUGH = 5e-9

# the shim reports these on stderr without failing the run
COSIM_FAULTS = ["mismatched", "in the past", "impossible", "unable to open", "error"]

# Icarus cannot step back when ngspice cuts a step it has already run, so
# it applies those inputs a little late and says so. A few ps is harmless.
REVERSAL = re.compile(r"error: time reversal \(([-+.e0-9]+)->([-+.e0-9]+)\) in icarus shim vpi!")
REVERSAL_LIMIT = 100e-12


class Waves:
    def __init__(self, path):
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        names = [name[2:-1] if name.startswith("v(") else name for name in names]
        if names != ["time"] + SIGNALS or data.shape[1] != len(names):
            raise ValueError(f"unexpected columns in {path}: {names}")
        self.time = data[:, 0]
        self.signals = {name: data[:, index] for index, name in enumerate(names)}

    def edges(self, name, rising):
        """Index of the last sample before each crossing of THRESHOLD."""
        high = self.signals[name] > THRESHOLD
        index = np.nonzero(high[1:] != high[:-1])[0]
        return index[high[index + 1] == rising]

    def crossings(self, name, rising):
        value = self.signals[name]
        index = self.edges(name, rising)
        before, after = value[index], value[index + 1]
        fraction = (THRESHOLD - before) / (after - before)
        return self.time[index] + fraction * (self.time[index + 1] - self.time[index])

    def brackets(self, name, rising):
        """The sample times on either side of each crossing."""
        index = self.edges(name, rising)
        return self.time[index], self.time[index + 1]

    def level(self, name, when):
        return bool(np.interp(when, self.time, self.signals[name]) > THRESHOLD)

    def code(self, when):
        return sum(self.level(f"t{bit}", when) << bit for bit in range(4))

    def minimum(self, name, start, stop):
        window = (self.time >= start) & (self.time <= stop)
        return self.signals[name][window].min()

    def maximum(self, name, start, stop):
        window = (self.time >= start) & (self.time <= stop)
        return self.signals[name][window].max()


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def expected_code(first_fail):
    if first_fail >= NEVER:
        return 0
    return max(first_fail - 2, 0)


def expected_steps(first_fail):
    # a failure at code k is judged in step k + 1, which it aborts
    return min(first_fail + 2, NEVER)


def expected_armed(first_fail):
    # the kept code trips the stand-in only when it is the first failing one, code 0
    return first_fail != 0


def expected_cycles(first_fail):
    # 2 synchroniser edges, a 4-cycle clearing reset and a gap, 3 a step,
    # the verdict 2 edges into the next step, then the 4-cycle final reset;
    # done rises on the falling edge after rising edge 17 + 3 min(k, 15)
    return 17 + 3 * min(first_fail, 15)


@pytest.fixture(scope="session")
def logic_build():
    subprocess.run(["make", "-C", str(ROOT), "logic"], check=True, capture_output=True)
    return VVP


def simulate(folder, trip_code, trip_delay):
    deck = DECK.read_text()
    deck = deck.replace("$ROOT/bench/tw_search_logic.inc", "tw_search_logic.inc")
    deck = deck.replace("$PDK_ROOT", PDK_ROOT)
    deck, count = re.subn(r"^\.param trip_code=.*$", f".param trip_code={trip_code}", deck, flags=re.M)
    assert count == 1
    deck, count = re.subn(r"^\.param trip_delay=.*$", f".param trip_delay={trip_delay}", deck, flags=re.M)
    assert count == 1
    (folder / "search_smoke.sp").write_text(deck)
    # ngspice lowercases the co-simulation path, so the build is copied beside the deck
    logic = LOGIC.read_text().replace("$ROOT/build/logic/tw_search.vvp", "./tw_search.vvp")
    assert "$ROOT" not in logic
    (folder / "tw_search_logic.inc").write_text(logic)
    shutil.copy(VVP, folder / "tw_search.vvp")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    result = subprocess.run(["ngspice", "-b", "search_smoke.sp"], cwd=folder, capture_output=True, text=True)
    log = (result.stdout + result.stderr).lower()
    assert result.returncode == 0, log[-2000:]
    reversals = [float(ahead) - float(behind) for ahead, behind in REVERSAL.findall(log)]
    assert all(reversal < REVERSAL_LIMIT for reversal in reversals), reversals
    lines = [line for line in log.splitlines() if not REVERSAL.search(line)]
    faults = [line for line in lines if any(fault in line for fault in COSIM_FAULTS)]
    assert not faults, faults
    return Waves(folder / "search_smoke.txt")


CASES = [
    pytest.param(9, "2u", 9, id="trip9"),
    pytest.param(0, "2u", 0, id="trip0"),
    pytest.param(1, "2u", 1, id="trip1"),
    pytest.param(2, "2u", 2, id="trip2"),
    pytest.param(15, "2u", 15, id="trip15"),
    pytest.param(NEVER, "2u", NEVER, id="never"),
    # code applied 15 us before the sampling edge: a trip 100 ns before it
    # is caught, one 100 ns after it meets the next step's reset
    pytest.param(9, "14.9u", 9, id="trip9_late"),
    pytest.param(9, "15.1u", NEVER, id="trip9_after"),
]


@pytest.fixture(scope="session")
def runs(logic_build, tmp_path_factory):
    """Every case's simulation, started together, one ngspice thread each."""
    assert logic_build.is_file()
    pool = ThreadPoolExecutor(max_workers=min(len(CASES), len(os.sched_getaffinity(0))))
    futures = {}
    for case in CASES:
        trip_code, trip_delay, _ = case.values
        folder = tmp_path_factory.mktemp(case.id)
        futures[(trip_code, trip_delay)] = pool.submit(simulate, folder, trip_code, trip_delay)
    yield futures
    pool.shutdown(wait=True)


def qualified_reset(waves, clock_rises):
    """The rising edge at which rst_n's qualified reset clears every register: the second
    edge after the second of two successive low reads."""
    low = [not waves.level("rst_n", edge) for edge in clock_rises]
    for index in range(1, len(low)):
        if low[index - 1] and low[index]:
            return clock_rises[index + 2]
    raise AssertionError("rst_n never read low at two successive edges")


@pytest.mark.parametrize("trip_code, trip_delay, first_fail", CASES)
def test_search(runs, trip_code, trip_delay, first_fail):
    waves = runs[(trip_code, trip_delay)].result()
    final = expected_code(first_fail)
    steps = expected_steps(first_fail)
    armed = expected_armed(first_fail)
    clock_rises = waves.crossings("clk", True)
    clock_falls = waves.crossings("clk", False)

    # power-up: the outputs are unknown until the qualified reset, which d_cosim hands the
    # bridges as undefined (half supply into the kit buffers); judged from it on
    cleared = qualified_reset(waves, clock_rises)
    after_reset = cleared + 1e-6
    for name in ("det_rst", "t0", "t1", "t2", "t3", "done", "armed", "armed_valid"):
        assert not waves.level(name, after_reset), name
    assert waves.level("event_n", after_reset)

    def crossings(name, rising):
        edges = waves.crossings(name, rising)
        return edges[edges > cleared + THROUGH]

    # reset release and completion
    (reset_rise,) = waves.crossings("rst_n", True)
    assert reset_rise < cleared
    done_rises = crossings("done", True)
    assert len(done_rises) == 1
    done_rise = done_rises[0]
    assert len(crossings("done", False)) == 0
    cycles = np.count_nonzero((clock_rises > reset_rise) & (clock_rises < done_rise))
    assert cycles == expected_cycles(first_fail) < SETTLE_LIMIT

    # pulses: the clearing one, one a step, the final one, the later rearm's, which ends
    # after four cycles since the stand-in is not tripped at the rearm and its flag rises
    # with det_rst; a rearm issued while armed is 0 holds its reset past the end of the run
    rises = crossings("det_rst", True)
    falls = crossings("det_rst", False)
    retry = not armed
    assert len(rises) == steps + 3
    assert len(falls) == steps + 3 - retry
    assert np.all(falls > rises[:len(falls)])
    lengths = [CLEARING] + [1] * steps + [CLEARING] + [CLEARING] * (not retry)
    assert np.allclose(falls - rises[:len(falls)], np.array(lengths) * PERIOD, atol=JITTER)
    for edge in np.concatenate([rises, falls]):
        assert np.min(np.abs(clock_rises - edge)) < JITTER
    codes = [0] + list(range(steps)) + [final] + [final] * (not retry)
    applied = falls + PERIOD / 2
    assert [waves.code(when + 1e-6) for when in applied] == codes
    kept_at = steps + 1
    assert abs(applied[kept_at] - done_rise) < JITTER

    # code lines at 0 through each pulse and half a cycle after it; they
    # fall only with a det_rst rise and rise only on the falling edge that
    # applies the code
    for rise, when in zip(rises, applied):
        for bit in range(4):
            assert waves.maximum(f"t{bit}", rise + SKEW, when - JITTER) < THRESHOLD
    if retry:
        for bit in range(4):
            assert waves.maximum(f"t{bit}", rises[-1] + SKEW, waves.time[-1]) < THRESHOLD
    for bit in range(4):
        for edge in crossings(f"t{bit}", False):
            assert np.min(np.abs(rises - edge)) < SKEW
        for edge in crossings(f"t{bit}", True):
            assert np.min(np.abs(applied - edge)) < JITTER
            assert np.min(np.abs(clock_falls - edge)) < JITTER

    # the first failing step tripped trip_delay after its code, before its sampling edge
    flag_falls = waves.crossings("flag_n", False)
    if first_fail < NEVER:
        # code 0 is on the lines from the release
        start = falls[1] if first_fail == 0 else applied[1 + first_fail]
        stop = rises[2 + first_fail]
        trips = flag_falls[(flag_falls > start) & (flag_falls < stop)]
        assert len(trips) == 1
        assert abs(trips[0] - start - seconds(trip_delay)) < STEP_LIMIT
    else:
        # no trip up to the sampling edge of code 15, 2 cycles before the final pulse
        sampled = rises[-2] - 2 * PERIOD
        assert not np.any((flag_falls > falls[0]) & (flag_falls < sampled))

    # event_n held high through the search, from the qualified reset; before it done is
    # unknown, which the bridges take as low
    assert waves.minimum("event_n", after_reset, done_rise) > THRESHOLD

    # armed_valid low from the qualified reset to the verdict, six edges after the release
    # into the kept code, and from the edge that takes the rearm, one before its det_rst
    # rise; armed low while it is low
    verdicts = crossings("armed_valid", True)
    valid_falls = crossings("armed_valid", False)
    expected_verdicts = falls[kept_at:] + VERDICT * PERIOD
    assert np.allclose(verdicts, expected_verdicts, atol=JITTER)
    assert len(valid_falls) == 1 and abs(valid_falls[0] - (rises[-1] - PERIOD)) < JITTER
    assert waves.maximum("armed_valid", after_reset, verdicts[0] - JITTER) < THRESHOLD
    for verdict in verdicts:
        assert waves.level("armed", verdict + THROUGH) == armed
    assert waves.maximum("armed", after_reset, verdicts[0] - JITTER) < THRESHOLD
    end = waves.time[-1] if retry else verdicts[1] - JITTER
    assert waves.maximum("armed", valid_falls[0] + THROUGH, end) < THRESHOLD
    assert waves.level("armed_valid", waves.time[-1]) != retry

    # the rearm during the search is ignored, the later one after the verdict pulses with
    # the kept code after it
    rearm_rises = waves.crossings("rearm", True)
    assert len(rearm_rises) == 2
    assert reset_rise < rearm_rises[0] < done_rise - 4 * PERIOD
    assert verdicts[0] < rearm_rises[1]
    # read high at the next two rising edges, taken at the one after, det_rst up at the third
    first_read = clock_rises[clock_rises > rearm_rises[1]][0]
    assert abs(valid_falls[0] - (first_read + 2 * PERIOD)) < JITTER
    assert abs(rises[-1] - (first_read + 3 * PERIOD)) < JITTER
    assert waves.code(waves.time[-1]) == (0 if retry else final)

    # after done the flag passes straight through, clock stopped or not
    # The stand-in's trip is no breakpoint, so its flag edge can fall inside one step
    # of up to 50 ns; each event edge is held to the samples around the flag's edge.
    after = done_rise + THROUGH
    assert waves.level("event_n", after) == waves.level("flag_n", after)
    for rising in (False, True):
        flag_before, flag_after = waves.brackets("flag_n", rising)
        later = flag_after > done_rise
        flag_before, flag_after = flag_before[later], flag_after[later]
        event_edges = waves.crossings("event_n", rising)
        event_edges = event_edges[event_edges > after]
        assert len(event_edges) == len(flag_before)
        assert np.all((event_edges > flag_before) & (event_edges < flag_after + THROUGH))
    assert not waves.level("event_n", waves.time[-1])
    later = flag_falls > done_rise
    if first_fail > final:
        # the kept code holds, so the bench's event is the only fall
        assert np.count_nonzero(later) == 1
        assert max(clock_rises[-1], clock_falls[-1]) < flag_falls[-1] - PERIOD / 2
