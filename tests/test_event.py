import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r'^"?(\w+) = ([^"]*)"?\s*$')

# event_high at each asked time, in the deck's order
EXPECTED = {
    # 0.5u 0.8u 1.2u 2.0u 2.8u, and 10u past the end
    "event_levels": [1, 1, 0, 0, 1, 1],
    # 0.4u 1.5u 1.75u 1.95u
    "event_rails": [1, 1, 0, 0],
}

FAILING = ["event_early", "event_start", "event_missing_node"]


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


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_answer(name, tmp_path):
    result = run(name, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    assert "warning" not in output.lower(), output
    found = figures(result.stdout)
    assert "event_high" in found, f"event_high not printed\n{output}"
    assert found["event_high"] == EXPECTED[name]


@pytest.mark.parametrize("name", FAILING)
def test_before_first_point_fails(name, tmp_path):
    result = run(name, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "error: event.inc" in output, output
    assert "event_high =" not in output
