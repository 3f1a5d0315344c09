import re

import pytest

from deck_case import failing, figures, passing, run_deck

# ring's peak_v window: 0.5 V inside it, 1 V 1.2 ns past its end at tb + 8.33 ns
EXPECTED_PEAK = 0.5


def rounded(text):
    """The measure before the repair: window edges handed to meas through $&, six significant digits."""
    text, count = re.subn(r"\.endc\n\.include \S*/bench/peak\.inc\n\.control\n",
                          "meas tran peak_max max v(wave) from=$&peak_from to=$&peak_to\n", text)
    assert count == 1
    return text


def test_known_answer(tmp_path):
    found, output = passing("peak_window", tmp_path)
    assert "peak_max" in found, f"peak_max not printed\n{output}"
    assert found["peak_max"] == pytest.approx([EXPECTED_PEAK], abs=1e-6)


def test_rounded_window_misses_the_answer(tmp_path):
    """The same case measured as before the repair reads the 1 V outside the window."""
    result = run_deck("peak_window", tmp_path, edit=rounded)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["peak_max"] == pytest.approx([1.0], abs=1e-6)
    assert found["peak_max"] != pytest.approx([EXPECTED_PEAK], abs=1e-6)


@pytest.mark.parametrize("name", ["peak_empty", "peak_order"])
def test_bad_input_fails(name, tmp_path):
    failing(name, tmp_path, "error: peak.inc", "peak_max")
