# ============================================================================
# flow/run.py  control through the stock OpenROAD flow, with its figures
# ============================================================================
"""Runs rtl/control.sv through OpenROAD-flow-scripts on sky130hd from
synthesis to the routed design, times the result at the slow and fast
Liberty corners one at a time, and prints the figures of the flow bench.

    python3 flow/run.py [WORK_FOLDER]

Every output goes under WORK_FOLDER, else $SIGNOFF_DIR, else build/flow.
The exit status is non-zero when the flow fails or a figure is not found.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "control.sdc"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"

# as set in flow/config.mk
PLATFORM = "sky130hd"
NICKNAME = "sram16x16_control"
VARIANT = "base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# detailed router's DRC markers and the antenna checker's nets, after routing
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def worst_slacks(text, corner):
    """{"setup": ns, "hold": ns}, the least slack of each section of a
    corner_timing.tcl report."""
    lines = text.split("\n")
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowError(f"the {corner} timing report does not name its corner")
    sections = {}
    current = None
    for line in lines[1:]:
        heading = re.fullmatch(r"== (\w+)\s*", line)
        if heading:
            current = heading[1]
            if current in sections:
                raise FlowError(f"the {corner} timing report repeats its {current} section")
            sections[current] = []
            continue
        if current is None or "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line in the {corner} report: {line.strip()}")
        try:
            value = float(match[1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"unreadable slack in the {corner} report: {line.strip()}")
        # A slack printed as zero may carry either verdict.
        if (value < 0 and match[2] == "MET") or (value > 0 and match[2] == "VIOLATED"):
            raise FlowError(f"slack and verdict disagree in the {corner} report: {line.strip()}")
        sections[current].append(value)
    worst = {}
    for check in ("setup", "hold"):
        if check not in sections:
            raise FlowError(f"the {corner} timing report has no {check} section")
        if not sections[check]:
            raise FlowError(f"the {corner} timing report has no {check} path")
        worst[check] = min(sections[check])
    return worst


def read_report(path, corner):
    if not path.is_file():
        raise FlowError(f"no {corner} timing report at {path}")
    return worst_slacks(path.read_text(), corner)


def route_violations(text):
    """Violations left after detailed routing, from its metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the route metrics are not a table")
    total = 0
    for name in ROUTE_METRICS:
        if name not in metrics:
            raise FlowError(f"the route metrics have no {name}")
        count = metrics[name]
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise FlowError(f"unreadable {name}: {count!r}")
        total += count
    return total


def figure_lines(slacks, violations):
    lines = []
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    lines.append(f"route_violations = {violations}")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def work_folder(argv):
    if len(argv) > 1:
        return pathlib.Path(argv[1]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def cores():
    result = subprocess.run(["nproc"], capture_output=True, text=True, check=True)
    return int(result.stdout.strip())


def run_logged(command, log, cwd, environment):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def run_flow(work, environment):
    # Stale results would let make skip steps, so this design's are removed.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / NICKNAME, ignore_errors=True)
    command = ["make", "-f", str(pathlib.Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={environment['NUM_CORES']}"]
    run_logged(command, work / "flow.log", work, environment)


def corner_slacks(work, environment):
    results = work / "results" / PLATFORM / NICKNAME / VARIANT
    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    liberty_folder = pathlib.Path(environment["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    slacks = {}
    for corner, liberty in CORNERS.items():
        report = timing / f"{corner}.rpt"
        report.unlink(missing_ok=True)
        corner_environment = environment | {
            "RESULTS_DIR": str(results), "CONTROL_SDC": str(SDC), "CORNER": corner,
            "CORNER_LIBERTY": str(liberty_folder / liberty), "TIMING_REPORT": str(report)}
        command = ["openroad", "-no_init", "-exit", str(CORNER_TIMING)]
        run_logged(command, timing / f"{corner}.log", work, corner_environment)
        slacks[corner] = read_report(report, corner)
    return slacks


def main(argv):
    work = work_folder(argv)
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        print(f"flow: {work} lies among the project's sources; use a folder under build/", file=sys.stderr)
        return 2
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's ABC hangs on a long TMPDIR.
    environment = os.environ | {"TMPDIR": "/tmp", "NUM_CORES": str(cores())}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")

    try:
        run_flow(work, environment)
        slacks = corner_slacks(work, environment)
        metrics = work / "logs" / PLATFORM / NICKNAME / VARIANT / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"no route metrics at {metrics}")
        violations = route_violations(metrics.read_text())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("\n".join(figure_lines(slacks, violations)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
