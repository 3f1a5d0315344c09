import os
import signal
import sys
from pathlib import Path

sys.stdout.write((Path(__file__).parent / "miss.txt").read_text())
sys.stdout.flush()
os.kill(os.getpid(), signal.SIGSEGV)
