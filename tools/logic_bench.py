import argparse
import os
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "tw_search_bench"
SOURCES = [
    "bench/logic/tw_search_bench.sv",
    "bench/logic/tw_search_case.sv",
    "model/tw_model.sv",
    "rtl/tw_search.sv",
]
END = f"END {TOP}"
COUNTS = ["failures", "x_outputs"]
COMPILE_SECONDS = 120
RUN_SECONDS = 240

MISS = re.compile(r"^MISS (\S+): (.+)$")
UNKNOWN = re.compile(r"^UNKNOWN (\S+): (.+)$")
CASE = re.compile(r"^CASE (\S+) (pass|miss: .+)$")
COUNT = re.compile(r"^COUNT (\w+) (\d+)$")


class BenchError(Exception):
    pass


def tool(variable, default):
    return shlex.split(os.environ.get(variable, default))


def run(command, seconds, what):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise BenchError(f"{what} not found: {error.filename}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {seconds} s")


def compile_bench(build):
    missing = [source for source in SOURCES if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"missing sources: {' '.join(missing)}")
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    command = tool("IVERILOG", "iverilog") + [
        "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image)] + SOURCES
    result = run(command, COMPILE_SECONDS, "iverilog")
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise BenchError(f"iverilog failed (exit {result.returncode}):\n{messages}")
    if messages:
        raise BenchError(f"iverilog warned, the bench must compile clean:\n{messages}")
    if not image.is_file():
        raise BenchError("iverilog wrote no image")
    return image


def simulate(image):
    result = run(tool("VVP", "vvp") + ["-n", str(image)], RUN_SECONDS, "vvp")
    return result.returncode, result.stdout, result.stderr


def judge(returncode, stdout, stderr=""):
    if returncode != 0:
        raise BenchError(f"vvp failed (exit {returncode}):\n{(stdout + stderr).strip()}")
    if stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{stderr.strip()}")
    lines = stdout.splitlines()
    if END not in lines:
        raise BenchError(f"the testbench did not reach its end marker '{END}'")
    if lines[-1] != END:
        raise BenchError(f"output after the end marker: {lines[-1]}")
    misses, unknowns, cases, counts = [], [], [], {}
    for line in lines[:-1]:
        if match := MISS.match(line):
            misses.append(f"{match[1]}: {match[2]}")
        elif match := UNKNOWN.match(line):
            unknowns.append(f"{match[1]}: {match[2]}")
        elif match := CASE.match(line):
            cases.append(f"{match[1]}: {match[2]}")
        elif match := COUNT.match(line):
            if match[1] not in COUNTS or match[1] in counts:
                raise BenchError(f"unexpected count line: {line}")
            counts[match[1]] = int(match[2])
        else:
            raise BenchError(f"unparsed line: {line}")
        if "=" in line:
            raise BenchError(f"a message holds '=', which reads as a figure: {line}")
    for name in COUNTS:
        if name not in counts:
            raise BenchError(f"count line for {name} missing")
    if not cases:
        raise BenchError("no case reported")
    if counts["failures"] != len(misses):
        raise BenchError(f"{len(misses)} misses printed but {counts['failures']} counted")
    if counts["x_outputs"] > 0 and not unknowns:
        raise BenchError("unknown outputs counted but none printed")
    if counts["failures"] == 0 and counts["x_outputs"] == 0 and any(not case.endswith(" pass") for case in cases):
        raise BenchError("a case missed with nothing counted")
    return cases, misses, unknowns, counts


def main(argv):
    parser = argparse.ArgumentParser(description="self-checking bench of the search logic")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic_bench")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        image = compile_bench(args.build.resolve())
        cases, misses, unknowns, counts = judge(*simulate(image))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for case in cases:
        print(f"case {case}")
    for message in misses:
        print(f"miss {message}")
    for message in unknowns:
        print(f"unknown {message}")
    print(f"logic bench: {len(cases)} cases in {time.monotonic() - start:.1f} s")
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
