import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r'^"?(\w+) = ([^"]*)"?\s*$')


def run_deck(name, folder, edit=None):
    """Run tests/cases/NAME.sp in ngspice from folder, with $ROOT written out."""
    text = (CASES / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    if edit:
        text = edit(text)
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
    """Figures of a case that must run clean: exit 0, no error or warning."""
    result = run_deck(name, folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    assert "warning" not in output.lower(), output
    return figures(result.stdout), output


def failing(name, folder, message, figure):
    """A case that must stop with the include's own error and print no figure."""
    result = run_deck(name, folder)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert message in output, output
    assert f"{figure} =" not in output
