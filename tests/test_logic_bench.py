import os
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_bench"
RUNNER = ROOT / "tools" / "logic_bench.py"

sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402


def judge(name, returncode=0):
    return logic_bench.judge(returncode, (CASES / name).read_text())


def test_misses_counted():
    cases, misses, unknowns, counts = judge("miss.txt")
    assert counts == {"failures": 1, "x_outputs": 0}
    assert misses == ["fail_9: kept code 8, expected 7"]
    assert len(cases) == 2 and not unknowns


def test_missing_count_line():
    with pytest.raises(logic_bench.BenchError, match="x_outputs missing"):
        judge("no_count.txt")


def test_missing_end_marker():
    with pytest.raises(logic_bench.BenchError, match="end marker"):
        judge("no_end.txt")


def test_nonzero_exit():
    with pytest.raises(logic_bench.BenchError, match="vvp failed"):
        judge("miss.txt", returncode=1)


def test_stray_line():
    text = (CASES / "miss.txt").read_text().replace("CASE fail_none pass\n", "delay_ns = 3\n")
    with pytest.raises(logic_bench.BenchError, match="unparsed line"):
        logic_bench.judge(0, text)


def test_vvp_crash(tmp_path):
    fake = f"{shlex.quote(sys.executable)} {shlex.quote(str(CASES / 'crash_vvp.py'))}"
    environment = dict(os.environ, VVP=fake)
    result = subprocess.run([sys.executable, str(RUNNER), "--build", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "vvp failed" in result.stderr
    assert " = " not in result.stdout
