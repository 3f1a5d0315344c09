import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r'^"?(\w+) = ([^"]*)"?\s*$')
OUTPUTS = ("rec_tripped", "rec_high_in_reset", "rec_never_cleared", "rec_retrip", "rec_low_after",
           "rec_armed", "rec_done_held", "rec_event_ok", "rec_event_low", "rec_reset_us", "rec_high_us", "rec_release")

# the edges take 1 ns and the include reads sampled points, so a time lands within 1 ns of its edge
TOLERANCE = {"rec_reset_us": 1e-3, "rec_high_us": 1e-3, "rec_release": 1e-9}

# burst 5 us, rearm 20 us, end 50 us; times in us, release in seconds
CLEAN = {
    "rec_tripped": 1, "rec_high_in_reset": 1, "rec_never_cleared": 0, "rec_retrip": 0,
    "rec_low_after": 0, "rec_armed": 1, "rec_done_held": 1, "rec_event_ok": 1, "rec_event_low": 1,
    "rec_reset_us": 11.3, "rec_high_us": 3.7, "rec_release": 34.301e-6,
}
EXPECTED = {
    "recovery_clean": CLEAN,
    "recovery_retrip": {
        **CLEAN, "rec_retrip": 1, "rec_low_after": 1, "rec_armed": 0,
        "rec_reset_us": 8.6, "rec_high_us": 1.9, "rec_release": 31.601e-6,
    },
    "recovery_drop_late": {
        **CLEAN, "rec_low_after": 1,
        "rec_reset_us": 8.4, "rec_high_us": 5.15, "rec_release": 30.401e-6,
    },
    "recovery_drop_near": {**CLEAN, "rec_low_after": 1, "rec_armed": 0},
    # a flag that never rose has no later drop
    "recovery_never_cleared": {
        **CLEAN, "rec_high_in_reset": 0, "rec_never_cleared": 1, "rec_low_after": 0,
        "rec_armed": 0, "rec_high_us": -1,
    },
    "recovery_done_gap": {**CLEAN, "rec_done_held": 0},
    "recovery_done_ring": CLEAN,
    "recovery_event_stuck": {**CLEAN, "rec_event_ok": 0, "rec_event_low": 0},
    "recovery_event_early": {**CLEAN, "rec_event_ok": 0},
    "recovery_armed_invalid": {**CLEAN, "rec_armed": 0},
    "recovery_not_tripped": {
        **CLEAN, "rec_tripped": 0, "rec_event_ok": 0, "rec_event_low": 0, "rec_high_us": 0,
    },
}

FAILING = [
    "recovery_order",
    "recovery_no_reset",
    "recovery_reset_open",
    "recovery_missing_node",
]


def run(name, folder):
    text = (CASES / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = [float(word) for word in match.group(2).split()]
    return found


def passing(name, folder):
    result = run(name, folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    assert "warning" not in output.lower(), output
    return figures(result.stdout), output


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_answer(name, tmp_path):
    found, output = passing(name, tmp_path)
    for vector in OUTPUTS:
        assert vector in found, f"{vector} not printed\n{output}"
        tolerance = TOLERANCE.get(vector, 1e-12)
        assert found[vector] == pytest.approx([EXPECTED[name][vector]], rel=0, abs=tolerance), vector


@pytest.mark.parametrize("name", FAILING)
def test_bad_input_fails(name, tmp_path):
    result = run(name, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "error: recovery.inc" in output, output
    assert "rec_tripped =" not in output
