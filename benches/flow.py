import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "final_sta.tcl"
STAGE = "sky130hd/calibration_fsm/base"
CORNERS = ("slow", "fast")
THREADS = 2
LOG_TAIL = 40


class FlowError(Exception):
    pass


def read_netlist():
    # the flow has no use for the netlist, but signoff refuses the figures
    # of a command bench that leaves it unread
    path = os.environ.get("SIGNOFF_NETLIST")
    if path is None:
        if "SIGNOFF_DIR" in os.environ:
            raise FlowError("SIGNOFF_NETLIST is not set")
        return
    if ".subckt sky130_fd_sc_hd__buf_2" not in Path(path).read_text().lower():
        raise FlowError(f"{path} holds no sky130_fd_sc_hd__buf_2")


def orfs(work, targets, log, variables=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # a calling make's flags and variables must not reach the flow's own make
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(variables or {})
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-LOG_TAIL:]))
        raise FlowError(f"make {' '.join(targets)} failed with {result.returncode}, see {log}")


def route_violations(work):
    metrics = json.loads((work / "logs" / STAGE / "5_2_route.json").read_text())
    counted = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(counted, int):
        raise FlowError("5_2_route.json has no detailed route DRC count")
    report = (work / "reports" / STAGE / "5_route_drc.rpt").read_text()
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type"))
    if listed != counted:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the route metrics {counted}")
    return counted


def klayout_violations(work):
    tree = ElementTree.parse(work / "reports" / STAGE / "6_drc.lyrdb")
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError("6_drc.lyrdb has no items section")
    return len(items.findall("item"))


def corner_figures(work, corner):
    log = work / f"sta_{corner}.log"
    orfs(work, ["run"], log, {"RUN_SCRIPT": str(STA_SCRIPT), "RUN_LOG_NAME_STEM": f"7_sta_{corner}", "STA_CORNER": corner})
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(setup_slack_ns|hold_slack_ns|antenna_nets) = (\S+)", line.strip())
        if match:
            if match.group(1) in figures:
                raise FlowError(f"{log}: {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    for name in ("setup_slack_ns", "hold_slack_ns", "antenna_nets"):
        if name not in figures or not math.isfinite(figures[name]):
            raise FlowError(f"{log}: no finite {name}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/flow", help="run folder when signoff gives none")
    arguments = parser.parse_args()

    read_netlist()
    work = Path(os.environ.get("SIGNOFF_DIR", arguments.out)).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    orfs(work, ["finish", "drc"], work / "flow.log")

    corners = {corner: corner_figures(work, corner) for corner in CORNERS}
    for corner, figures in corners.items():
        print(f"{corner}: setup slack {figures['setup_slack_ns']:.3f} ns, hold slack {figures['hold_slack_ns']:.3f} ns")

    route = route_violations(work)
    antenna = int(max(figures["antenna_nets"] for figures in corners.values()))
    klayout = klayout_violations(work)
    print(f"detailed route DRC {route}, antenna nets {antenna}, KLayout DRC {klayout}")

    print(f"violations = {route + antenna + klayout}")
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in corners.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
