"""Run a command, then print its wall time and the wall time of each bench run it left."""
import os
import subprocess
import sys
import time
from pathlib import Path


def bench_times(root, since):
    """(bench, run, seconds) of every deck run (run.sp to run.log) and command run (its command line to its
    log) that started at or after since (a wall-clock time)."""
    rows = []
    for pattern, first in (("run.log", "run.sp"), ("command.log", "command.log.cmd")):
        for log in sorted(root.glob(f"**/spec/*/*/{pattern}")):
            start = log.parent / first
            if start.exists() and start.stat().st_mtime >= since:
                rows.append((log.parent.parent.name, log.parent.name, log.stat().st_mtime - start.stat().st_mtime))
    return rows


def main(argv):
    if not argv:
        print("usage: timed.py COMMAND ...", file=sys.stderr)
        return 2
    since = time.time()
    start = time.monotonic()
    result = subprocess.run(argv)
    elapsed = time.monotonic() - start
    totals = {}
    for bench, run, seconds in bench_times(Path("build/signoff"), since):
        count, total, longest = totals.get(bench, (0, 0.0, 0.0))
        totals[bench] = (count + 1, total + seconds, max(longest, seconds))
    for bench, (count, total, longest) in sorted(totals.items()):
        print(f"wall time {bench}: {count} runs, {total:.0f} s in all, longest {longest:.0f} s")
    print(f"wall time {' '.join(argv[:2])}: {elapsed:.0f} s")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
