import re
import time

import pytest

from deck_case import figures, run_deck

OUTPUTS = ("win_low", "win_falls", "win_lastfall", "win_lastlow", "win_clean", "win_drops")

# expected per window; times in seconds
EXPECTED = {
    "flag_dip": {
        "win_low": [1], "win_falls": [1], "win_lastfall": [500e-9],
        "win_lastlow": [900e-9], "win_clean": [1], "win_drops": [1],
    },
    "flag_fall_rise_fall": {
        "win_low": [1, 1], "win_falls": [2, 1], "win_lastfall": [610e-9, -1],
        "win_lastlow": [900e-9, 420e-9], "win_clean": [1, 1], "win_drops": [2, 1],
    },
    "flag_no_fall": {
        "win_low": [0], "win_falls": [0], "win_lastfall": [-1],
        "win_lastlow": [0], "win_clean": [1], "win_drops": [0],
    },
    "flag_release": {
        "win_low": [1, 0, 1], "win_falls": [0, 0, 0], "win_lastfall": [-1, -1, -1],
        "win_lastlow": [35e-9, 0, 20e-9], "win_clean": [0, 1, 1], "win_drops": [0, 0, 0],
    },
    "flag_retrip": {
        "win_low": [1, 1], "win_falls": [1, 0], "win_lastfall": [700e-9, -1],
        "win_lastlow": [900e-9, 20e-9], "win_clean": [1, 1], "win_drops": [1, 0],
    },
    "flag_rearm": {
        "win_low": [1, 0], "win_falls": [1, 0], "win_lastfall": [200e-9, -1],
        "win_lastlow": [319.99e-9, 0], "win_clean": [1, 1], "win_drops": [1, 0],
    },
    "flag_clean": {
        "win_low": [1, 1], "win_falls": [1, 1], "win_lastfall": [300e-9, 1.6e-6],
        "win_lastlow": [900e-9, 900e-9], "win_clean": [0, 1], "win_drops": [1, 1],
    },
}

FAILING = ["flag_missing_event", "flag_missing_node", "flag_unequal", "flag_event_early"]


def run(name, folder, include=True):
    edit = None if include else (lambda text: re.sub(r"(?ms)^\.include .*?^\.endc\n", "", text))
    start = time.monotonic()
    result = run_deck(name, folder, edit)
    return result, time.monotonic() - start


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_answer(name, tmp_path):
    result, _ = run(name, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    assert "warning" not in output.lower(), output
    found = figures(result.stdout)
    for vector in OUTPUTS:
        assert vector in found, f"{vector} not printed\n{output}"
        assert found[vector] == pytest.approx(EXPECTED[name][vector], rel=0, abs=1e-12), vector


@pytest.mark.parametrize("name", FAILING)
def test_missing_input_fails(name, tmp_path):
    result, _ = run(name, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "error: flag.inc" in output, output
    assert "win_low =" not in output


def test_speed(tmp_path):
    result, elapsed = run("flag_speed", tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    found = figures(result.stdout)
    assert found["points"][0] >= 200000
    # pulse period 1 us against 0.4 us windows
    assert found["win_falls"] == [1 if k % 5 == 2 else 0 for k in range(50)]
    assert found["win_clean"] == [1 if k < 2 or k % 5 == 4 else 0 for k in range(50)]
    bare, bare_elapsed = run("flag_speed", tmp_path, include=False)
    assert bare.returncode == 0, bare.stdout + bare.stderr
    assert elapsed - bare_elapsed < 2.0
