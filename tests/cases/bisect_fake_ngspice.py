"""Stand-in for ngspice in the bisect tests: runs ngspice, then damages its raw file.

Usage: bisect_fake_ngspice.py MODE NGSPICE-ARGS...; MODE truncate (cut the data in half) or drop (no raw).
"""
import subprocess
import sys
from pathlib import Path

mode, args = sys.argv[1], sys.argv[2:]
result = subprocess.run(["ngspice", *args])
raw = Path(args[args.index("-r") + 1])
if mode == "truncate":
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    raw.write_bytes(data[:start + (len(data) - start) // 2])
elif mode == "drop":
    raw.unlink()
sys.exit(result.returncode)
