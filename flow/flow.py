import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
config = root / "flow" / "config.mk"
work = root / "build" / "flow"
stage = "sky130hd/tw_search/base"
logs = work / "logs" / stage
reports = work / "reports" / stage
timeout_s = 20 * 60


def fail(why):
    print(f"flow failed: {why}")
    sys.exit(1)


def metric(name, key):
    path = logs / name
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as e:
        fail(f"no {key} in {path}: {e}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is {value!r}")
    return value


flow_home = os.environ.get("FLOW_HOME", "")
if not flow_home or not (Path(flow_home) / "scripts" / "flow.sh").is_file():
    fail(f"no stock flow at FLOW_HOME={flow_home!r}")
if not os.environ.get("PDK_ROOT"):
    fail("PDK_ROOT is not set")

# clean run
shutil.rmtree(work, ignore_errors=True)
work.mkdir(parents=True)
log = work / "flow.log"
cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "finish"]
with open(log, "w") as out:
    try:
        rc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            timeout=timeout_s).returncode
    except subprocess.TimeoutExpired:
        fail(f"no end after {timeout_s} s, see {log}")
if rc != 0:
    tail = log.read_text(errors="replace").splitlines()[-15:]
    print("\n".join(tail))
    fail(f"make exited {rc}, see {log}")

# both corners timed at the finish
finish_log = logs / "6_report.log"
finish_text = finish_log.read_text(errors="replace") if finish_log.is_file() else ""
for corner in ("slow", "fast"):
    if f"read_liberty -corner {corner} " not in finish_text:
        fail(f"corner {corner} not read in {finish_log}")

drc = metric("5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
drc_report = reports / "5_route_drc.rpt"
if not drc_report.is_file():
    fail(f"no {drc_report}")
listed = drc_report.read_text(errors="replace").count("violation type:")
if listed != drc:
    fail(f"{drc_report} lists {listed} violations, the metrics {drc}")

# worst over all corners, ns
setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")

print(f"route_violations = {int(drc) + int(antenna)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
