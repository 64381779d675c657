"""The sequencer through the stock OpenROAD flow on sky130hd."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "gavot_seq" / "config.mk"
DESIGN = "gavot_seq"
PLATFORM = "sky130hd"
CORES = 2

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
HEADING = re.compile(r"corner (\S+) (\S+)")
SLACK_ROW = re.compile(r"clk\s+(-?\d+(?:\.\d+)?)")
STAGE = re.compile(r"Running \S+, stage (\S+)")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read_corner_slacks(text):
    """{(corner, check): worst slack in ns} from the flow's corner report, with every corner and check."""
    slacks = {}
    current = None
    for line in text.splitlines():
        heading = HEADING.fullmatch(line.strip())
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in slacks:
                raise FlowError(f"corner report: {current[0]} {current[1]} appears twice")
            slacks[current] = None
            continue
        row = SLACK_ROW.fullmatch(line.strip())
        if row:
            if current is None or slacks[current] is not None:
                raise FlowError(f"corner report: slack row out of place: {line.strip()}")
            slacks[current] = float(row.group(1))
    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    missing = sorted(key for key in wanted if slacks.get(key) is None)
    if missing:
        raise FlowError("corner report: no slack for " + ", ".join(f"{corner} {check}" for corner, check in missing))
    return {key: slacks[key] for key in wanted}


def read_route_violations(metrics, drc_report):
    """Violations after detailed routing, from the router's metric, checked against its DRC report."""
    data = json.loads(metrics)
    if ROUTE_METRIC not in data:
        raise FlowError(f"route metrics: {ROUTE_METRIC} is missing")
    count = data[ROUTE_METRIC]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: {ROUTE_METRIC} is {count!r}")
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def run_flow(work):
    """Run the flow from synthesis to the final report in a fresh work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"GAVOT_ROOT={ROOT}", f"NUM_CORES={CORES}",
    ]
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.search(line)
            if stage:
                print(f"flow: {stage.group(1)}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with status {process.returncode}; see {work / 'flow.log'}")


def read_reports(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        slacks = read_corner_slacks((reports / "6_corner_slack.rpt").read_text())
        violations = read_route_violations((logs / "5_2_route.json").read_text(), (reports / "5_route_drc.rpt").read_text())
    except (OSError, ValueError) as error:
        raise FlowError(str(error)) from error
    return slacks, violations


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: python3 -m gavot.flow [work folder]")
    if len(argv) == 2:
        work = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "sequencer_flow"
    try:
        run_flow(work)
        slacks, violations = read_reports(work)
    except FlowError as error:
        print(f"flow: {error}", flush=True)
        return 1
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
