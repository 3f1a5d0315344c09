"""Known-answer tests of tools/amp_search.py on behavioural decks (tests/cases/bisect_*)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "amp_search.py"
FAKE = CASES / "bisect_fake_ngspice.py"

sys.path.insert(0, str(ROOT / "tools"))
import amp_search as tool  # noqa: E402

RESOLUTION = 0.02
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# the cases' answers: trip thresholds (V) and delays (ns) from the first peak
KNOWN_POS, KNOWN_NEG, KNOWN_DELAY = 1.234, 0.8, 1.25
LATE = {"third": (1.1, 34.583), "second": (1.35, 17.917), "first": (1.6, 1.25)}


@pytest.fixture(autouse=True)
def private_tmpdir(tmp_path, monkeypatch):
    """The tool keeps the run folders of a failed run: keep them under pytest's folder."""
    monkeypatch.setenv("TMPDIR", str(tmp_path))


def run(*args, timeout=60):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True,
                          timeout=timeout)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def assert_found(value, threshold):
    """Within one bisection step above the true threshold."""
    assert threshold <= value < threshold * (1 + RESOLUTION), (value, threshold)


def copy_case(name, folder, edit=lambda text: text):
    """A case deck and its include in folder, the deck text passed through edit."""
    shutil.copy(CASES / "bisect_supply.inc", folder)
    deck = folder / f"{name}.sp"
    deck.write_text(edit((CASES / f"{name}.sp").read_text()))
    return deck


def transient_raw(folder):
    """A real ngspice raw file from the known deck at amp 1.5, pol 1."""
    shutil.copy(CASES / "bisect_supply.inc", folder)
    deck = folder / "deck.sp"
    deck.write_text(tool.deck_with((CASES / "bisect_known.sp").read_text(), 1.5, 1))
    subprocess.run(["ngspice", "-b", "-r", "deck.raw", "deck.sp"], cwd=folder, capture_output=True,
                   check=True, timeout=60)
    return folder / "deck.raw"


# ---------------------------------------------------------------- 1. known trip point

def test_known_threshold_and_delay():
    result = run(CASES / "bisect_known.sp", "--pol", "1")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert_found(found["trip_v_pos"], KNOWN_POS)
    assert_found(found["meets_v_pos"], KNOWN_POS)
    # the flag follows VDD at about 3 V when it falls: judged against a fixed 0.9 V, or the nominal
    # rails, the crossing would come 0.1 ns late
    assert found["delay_ns_pos"] == pytest.approx(KNOWN_DELAY, abs=0.03)
    assert "trip_v_neg" not in found


def test_rising_edge_is_not_a_trip():
    """Above 1.234 V the flag falls, then rises back and ends high: no trip anywhere in the bracket."""
    result = run(CASES / "bisect_rising.sp", "--pol", "1")
    assert result.returncode != 0
    assert "no trip at hi 3 V" in result.stderr
    assert "trip_v_pos" not in figures(result)
    opened = run(CASES / "bisect_rising.sp", "--pol", "1", "--allow-open")
    assert opened.returncode == 0, opened.stderr
    assert "trip_v_pos > 3 (above the bracket)" in opened.stdout


def test_open_bracket_below():
    result = run(CASES / "bisect_known.sp", "--pol", "1", "--lo", "1.3", "--hi", "2")
    assert result.returncode != 0
    assert "trips already at lo 1.3 V" in result.stderr
    opened = run(CASES / "bisect_known.sp", "--pol", "1", "--lo", "1.3", "--hi", "2", "--allow-open")
    assert opened.returncode == 0
    assert "trip_v_pos < 1.3 (below the bracket)" in opened.stdout


def test_judge_against_pin_rails():
    time = np.linspace(0, 400e-9, 401)
    vdd = np.full_like(time, 1.8)
    vss = np.zeros_like(time)
    flag = np.full_like(time, 1.8)
    # burst at 200 ns: VDD rises to 3.0 V; the flag stays at 1.2 V, under mid-rail 1.5 V: low
    vdd[time > 200e-9] = 3.0
    flag[time > 220e-9] = 1.2
    data = {"time": time, "vdd_pin": vdd, "vss_pin": vss, "flag_n": flag}
    armed, tripped, delay = tool.judge(data, 200e-9, 0.0)
    assert armed and tripped
    assert delay == pytest.approx(20.5, abs=0.01)  # 2 v(flag) - v(vdd) - v(vss): 0.6 V to -0.6 V over 1 ns
    # the same 1.2 V with VDD back at 1.8 V: high
    data["vdd_pin"] = np.full_like(time, 1.8)
    assert tool.judge(data, 200e-9, 0.0) == (True, False, None)


def test_judge_last_fall():
    """Falls at 220 ns, back high at 240 ns, falls for good at 260 ns: the delay is to the last fall."""
    time = np.linspace(0, 400e-9, 401)
    flag = np.where((time > 220e-9) & (time <= 240e-9) | (time > 260e-9), 0.0, 1.8)
    data = {"time": time, "vdd_pin": np.full_like(time, 1.8), "vss_pin": np.zeros_like(time), "flag_n": flag}
    assert tool.judge(data, 200e-9, 10e-9) == (True, True, pytest.approx(50.5, abs=0.01))


def test_judge_ignores_inverted_rails():
    """A low flag at VSS reads high where the rails have crossed: such points do not count."""
    time = np.linspace(0, 400e-9, 401)
    vdd = np.full_like(time, 1.8)
    vdd[(time > 300e-9) & (time < 320e-9)] = -0.5
    flag = np.where(time > 250e-9, 0.0, vdd)
    data = {"time": time, "vdd_pin": vdd, "vss_pin": np.zeros_like(time), "flag_n": flag}
    armed, tripped, delay = tool.judge(data, 200e-9, 0.0)
    assert armed and tripped
    assert delay == pytest.approx(50.5, abs=0.01)
    with pytest.raises(tool.BisectError, match="rails"):
        tool.judge({**data, "vdd_pin": np.where(time > 390e-9, 0.2, vdd)}, 200e-9, 0.0)


# ---------------------------------------------------------------- 2. late trip near threshold

def test_late_trip_differs_from_meets():
    result = run(CASES / "bisect_late.sp", "--pol", "1", "--row-ns", "30")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert_found(found["trip_v_pos"], LATE["third"][0])
    assert_found(found["meets_v_pos"], LATE["second"][0])
    assert found["delay_ns_pos"] == pytest.approx(LATE["second"][1], abs=0.03)
    assert found["trip_v"] == found["trip_v_pos"] and found["meets_v"] == found["meets_v_pos"]
    fast = figures(run(CASES / "bisect_late.sp", "--pol", "1", "--row-ns", "10"))
    assert_found(fast["meets_v_pos"], LATE["first"][0])
    assert fast["delay_ns_pos"] == pytest.approx(LATE["first"][1], abs=0.03)


def test_row_missed_at_hi():
    result = run(CASES / "bisect_late.sp", "--pol", "1", "--hi", "1.3", "--row-ns", "30")
    assert result.returncode != 0
    assert "delay 34.6 ns at hi 1.3 V misses the 30 ns row" in result.stderr


# ---------------------------------------------------------------- 3. polarities

def test_both_polarities_worst_is_larger():
    result = run(CASES / "bisect_known.sp", "--pol", "both", "--jobs", "2")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert_found(found["trip_v_pos"], KNOWN_POS)
    assert_found(found["trip_v_neg"], KNOWN_NEG)
    assert found["trip_v"] == found["trip_v_pos"]
    assert found["meets_v"] == found["meets_v_pos"]
    assert "trip_v worst at pol +1" in result.stdout
    negative = figures(run(CASES / "bisect_known.sp", "--pol", "-1", "--jobs", "1"))
    assert_found(negative["trip_v_neg"], KNOWN_NEG)
    assert "trip_v_pos" not in negative


def test_jobs_bounded():
    assert run(CASES / "bisect_known.sp", "--jobs", "5").returncode == 2


# ---------------------------------------------------------------- 4. worst of corners

def test_worst_independent_of_order():
    results = [("tt pos", 1.1), ("ss_cold neg", tool.Threshold(1.5)), ("ff_hot pos", 0.9), ("sf_hot neg", 1.49)]
    for order in (results, results[::-1], results[1:] + results[:1]):
        where, threshold = tool.worst(order)
        assert (where, threshold.value) == ("ss_cold neg", 1.5)
    assert tool.worst(dict(results[::-1]))[0] == "ss_cold neg"
    # a tie goes to the first name in sort order, whatever the order given
    assert tool.worst([("b", 1.2), ("a", 1.2)])[0] == "a"
    assert tool.worst([("a", 1.2), ("b", 1.2)])[0] == "a"
    # a threshold above the bracket is worse than any found one
    assert tool.worst([("x", 2.9), ("y", tool.Threshold(2.0, ">"))])[0] == "y"
    with pytest.raises(tool.BisectError):
        tool.worst([("a", 1.0), ("a", 2.0)])


def test_worst_cli_either_order(tmp_path):
    (tmp_path / "tt.txt").write_text("trip_v_pos = 1.1\nmeets_v_pos = 1.2\ntrip_v_neg = 0.9\nmeets_v_neg = 1.0\n")
    (tmp_path / "ss.txt").write_text("trip_v_pos = 1.3\nmeets_v_pos = 1.45\ntrip_v_neg = 1.35\nmeets_v_neg = 1.4\n")
    for order in (("tt", "ss"), ("ss", "tt")):
        result = run("worst", *(f"{name}={tmp_path / name}.txt" for name in order))
        assert result.returncode == 0, result.stderr
        assert figures(result) == {"meets_v": 1.45}
        assert "meets_v worst at ss pos" in result.stdout
        trip = run("worst", "--figure", "trip_v", *(f"{name}={tmp_path / name}.txt" for name in order))
        assert figures(trip) == {"trip_v": 1.35}
        assert "trip_v worst at ss neg" in trip.stdout


# ---------------------------------------------------------------- 5. truncated and missing raw files

@pytest.mark.parametrize("cut", ["mid_record", "whole_records", "header_only"])
def test_truncated_raw_fails(tmp_path, cut):
    raw = transient_raw(tmp_path)
    whole = tool.read_raw(raw)
    assert len(whole["time"]) > 1000
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    record = 4 * 8  # time and three vectors, doubles
    keep = {"mid_record": start + 100 * record + 12, "whole_records": start + 100 * record,
            "header_only": start}[cut]
    raw.write_bytes(data[:keep])
    with pytest.raises(tool.BisectError, match="truncated"):
        tool.read_raw(raw)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(tool.BisectError, match="no raw file"):
        tool.read_raw(tmp_path / "none.raw")


def test_missing_vector_fails(tmp_path):
    raw = transient_raw(tmp_path)
    with pytest.raises(tool.BisectError, match="v\\(a\\) not saved"):
        tool.read_raw(raw, vectors=("flag_n", "a"))


@pytest.mark.parametrize("mode, message", [("truncate", "truncated raw file"), ("drop", "no raw file")])
def test_damaged_raw_fails_through_cli(mode, message):
    result = run(CASES / "bisect_known.sp", "--pol", "1", "--ngspice", f"{sys.executable} {FAKE} {mode}")
    assert result.returncode == 1
    assert message in result.stderr
    assert "trip_v" not in result.stdout


# ---------------------------------------------------------------- 6. not armed

def test_not_armed_is_an_error():
    result = run(CASES / "bisect_unarmed.sp", "--pol", "both", "--allow-open")
    assert result.returncode == 1
    assert "not armed" in result.stderr
    assert "trip_v" not in result.stdout


# ---------------------------------------------------------------- 7. garbled decks and failed simulations

@pytest.mark.parametrize("name, message", [("bisect_noamp", "found 0"), ("bisect_twoamp", "found 2")])
def test_garbled_deck_fails(name, message):
    with pytest.raises(tool.BisectError, match=message):
        tool.deck_with((CASES / f"{name}.sp").read_text(), 1.0, 1)
    result = run(CASES / f"{name}.sp")
    assert result.returncode == 1
    assert message in result.stderr


def test_deck_with_replaces_values():
    text = tool.deck_with((CASES / "bisect_known.sp").read_text(), 1.23456789, -1)
    assert ".param amp=1.23456789 pol=-1\n" in text
    assert text.count(".param amp=") == 1
    with pytest.raises(tool.BisectError, match="not of the form"):
        tool.deck_with(".param amp={x} \n", 1.0, 1)
    with pytest.raises(tool.BisectError, match="not of the form"):
        tool.deck_with(".param amp=1\n", 1.0, 1)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".include", "xbad h 0 nosuch\n.include"), "ngspice exit code 1"),
    (lambda text: text.replace(".include bisect_supply.inc", ".include bisect_supply.inc\n.control\nlet x = nosuch\n.endc"),
     "ngspice printed errors"),
    (lambda text: text.replace(".include bisect_supply.inc", ".include bisect_supply.inc\n.control\necho tb = 3e-7\n.endc"),
     "one `tb = SECONDS` line"),
], ids=["ngspice_exit_code", "ngspice_error_line", "two_tb_values"])
def test_failed_simulation(tmp_path, edit, message):
    deck = copy_case("bisect_known", tmp_path, edit)
    result = run(deck, "--pol", "1")
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_tb_and_vector(tmp_path):
    include = tmp_path / "bisect_supply.inc"
    deck = copy_case("bisect_known", tmp_path)
    include.write_text(include.read_text().replace('echo "tb = 200e-9"', "echo no tb"))
    assert "found none" in run(deck, "--pol", "1").stderr
    include.write_text((CASES / "bisect_supply.inc").read_text().replace(".save v(flag_n) ", ".save "))
    result = run(deck, "--pol", "1")
    assert result.returncode == 1
    assert "v(flag_n) not saved" in result.stderr


def test_timeout_is_a_failure(tmp_path):
    deck = copy_case("bisect_known", tmp_path)
    (tmp_path / "bisect_supply.inc").write_text(
        (CASES / "bisect_supply.inc").read_text().replace(".tran 0.05n 300n 0 0.1n", ".tran 0.01p 1m 0 0.01p"))
    result = run(deck, "--pol", "1", "--timeout", "1")
    assert result.returncode == 1
    assert "timed out after 1 s" in result.stderr
