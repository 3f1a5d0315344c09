import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "search_smoke.sp"
LOGIC = ROOT / "bench" / "tw_search_logic.inc"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VVP = ROOT / "build" / "logic" / "tw_search.vvp"

PERIOD = 50e-9
THRESHOLD = 0.9
NEVER = 16
SETTLE_LIMIT = 64
SIGNALS = ["clk", "rst_n", "rearm", "flag_n", "det_rst", "t0", "t1", "t2", "t3", "done", "event_n"]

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

    def crossings(self, name, rising):
        value = self.signals[name]
        high = value > THRESHOLD
        index = np.nonzero(high[1:] != high[:-1])[0]
        index = index[high[index + 1] == rising]
        before, after = value[index], value[index + 1]
        fraction = (THRESHOLD - before) / (after - before)
        return self.time[index] + fraction * (self.time[index + 1] - self.time[index])

    def level(self, name, when):
        return bool(np.interp(when, self.time, self.signals[name]) > THRESHOLD)

    def code(self, when):
        return sum(self.level(f"t{bit}", when) << bit for bit in range(4))

    def minimum(self, name, start, stop):
        window = (self.time >= start) & (self.time <= stop)
        return self.signals[name][window].min()


def expected_code(trip_code):
    if trip_code >= NEVER:
        return 0
    return max(trip_code - 2, 0)


def expected_steps(trip_code):
    # a failure at code k is judged during step k + 1, which it aborts
    return min(trip_code + 2, NEVER)


def expected_cycles(trip_code):
    # 2 for the reset synchroniser, 3 a step, the verdict 2 edges late, 1 for the final pulse
    return 3 * min(trip_code, 15) + 9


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
    pytest.param(9, "60n", id="trip9"),
    pytest.param(0, "60n", id="trip0"),
    pytest.param(1, "60n", id="trip1"),
    pytest.param(2, "60n", id="trip2"),
    pytest.param(15, "60n", id="trip15"),
    pytest.param(NEVER, "60n", id="never"),
    pytest.param(9, "95n", id="trip9_late"),
]


@pytest.mark.parametrize("trip_code, trip_delay", CASES)
def test_search(tmp_path, logic_build, trip_code, trip_delay):
    assert logic_build.is_file()
    waves = simulate(tmp_path, trip_code, trip_delay)
    final = expected_code(trip_code)

    # reset release and completion
    (reset_rise,) = waves.crossings("rst_n", True)
    done_rises = waves.crossings("done", True)
    assert len(done_rises) == 1
    done_rise = done_rises[0]
    clock_rises = waves.crossings("clk", True)
    cycles = np.count_nonzero((clock_rises > reset_rise) & (clock_rises < done_rise))
    assert cycles == expected_cycles(trip_code) <= SETTLE_LIMIT
    assert len(waves.crossings("done", False)) == 0

    # one reset pulse per step, then the final one
    pulse_rises = waves.crossings("det_rst", True)
    pulse_falls = waves.crossings("det_rst", False)
    assert len(pulse_rises) == len(pulse_falls)
    assert np.allclose(pulse_falls - pulse_rises, PERIOD, atol=2e-9)
    search = pulse_rises[pulse_rises < done_rise]
    codes = [waves.code(rise + PERIOD / 2) for rise in search]
    steps = expected_steps(trip_code)
    assert codes == list(range(steps)) + [final]
    assert abs(pulse_falls[len(search) - 1] - done_rise) < 2e-9

    # result and masked flag
    assert waves.code(done_rise + 10e-9) == final
    assert waves.minimum("event_n", 10e-9, done_rise) > THRESHOLD

    # the rearm during the search is ignored, the later one pulses with the kept code
    rearm_rises = waves.crossings("rearm", True)
    assert len(rearm_rises) == 2 and reset_rise < rearm_rises[0] < done_rise
    later = pulse_rises[pulse_rises > done_rise]
    assert len(later) == 1 and rearm_rises[1] < later[0] < rearm_rises[1] + 4 * PERIOD
    assert waves.code(later[0] + PERIOD / 2) == final
    assert waves.code(waves.time[-1]) == final

    # after done the flag passes straight through, clock stopped or not
    flag_falls = waves.crossings("flag_n", False)
    event_falls = waves.crossings("event_n", False)
    flag_falls = flag_falls[flag_falls > done_rise]
    assert len(event_falls) == len(flag_falls) > 0
    assert np.all((event_falls > flag_falls) & (event_falls < flag_falls + 2e-9))
    assert not waves.level("event_n", waves.time[-1])
    if trip_code > final:
        assert len(flag_falls) == 1
        assert clock_rises[-1] < flag_falls[0] - 10 * PERIOD
