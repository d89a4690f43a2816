import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd/bist_seq/base")
FLOW_SECONDS = 1200
AGREEMENT_NS = 0.002

PATH_FIELD = re.compile(r"^(Path Type|Corner): *(\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(RuntimeError):
    pass


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns of one corner's report_checks output."""
    worst = {"max": math.inf, "min": math.inf}
    path_type = found_corner = None
    for line in text.splitlines():
        field = PATH_FIELD.match(line)
        if field:
            if field.group(1) == "Path Type":
                path_type, found_corner = field.group(2), None
            else:
                found_corner = field.group(2)
            continue
        slack = SLACK.match(line)
        if not slack:
            continue
        if path_type not in worst:
            raise FlowError(f"{corner}: slack line outside a max or min path")
        if found_corner != corner:
            raise FlowError(f"{corner}: a path of corner {found_corner} in the report")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise FlowError(f"{corner}: slack {value} marked {slack.group(2)}")
        worst[path_type] = min(worst[path_type], value)
        path_type = found_corner = None
    for path_type, value in worst.items():
        if not math.isfinite(value):
            raise FlowError(f"{corner}: no {path_type} path in the report")
    return worst["max"], worst["min"]


def metric(text, name, where):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{where}: {error}") from None
    value = metrics.get(name) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where}: no number under {name}")
    return value


def route_violations(text):
    """Violations left by the detailed router, from its metrics."""
    value = metric(text, "detailedroute__route__drc_errors", "5_2_route.json")
    if value < 0 or value != int(value):
        raise FlowError(f"5_2_route.json: {value} is not a count")
    return int(value)


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    values = {}
    for corner in CORNERS:
        setup, hold = corner_slacks((reports / f"6_finish_{corner}.rpt").read_text(), corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold

    # the corner reports must agree with the flow's own worst slack
    final = (logs / "6_report.json").read_text()
    for check in ("setup", "hold"):
        overall = metric(final, f"finish__timing__{check}__ws", "6_report.json")
        worst = min(values[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(overall - worst) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst} ns of the corner reports against {overall} ns of the metrics")

    values["route_violations"] = route_violations((logs / "5_2_route.json").read_text())
    return values


def run_flow(work, log):
    # the flow runs in a session of its own, so that a time-out ends make and every tool under it
    flow = subprocess.Popen([str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    try:
        status = flow.wait(timeout=FLOW_SECONDS)
    except subprocess.TimeoutExpired:
        os.killpg(flow.pid, signal.SIGTERM)
        flow.wait()
        raise FlowError(f"the flow ran past {FLOW_SECONDS} s") from None
    if status != 0:
        raise FlowError(f"flow/run.sh exited with {status}, see {log.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the sequencer through the OpenROAD flow and print its slack")
    parser.add_argument("--out", help="work folder (default: flow in $SIGNOFF_DIR)")
    parser.add_argument("--read-only", action="store_true", help="read an earlier run in the work folder")
    args = parser.parse_args(argv)

    if args.out:
        work = Path(args.out).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        print("error: neither --out nor SIGNOFF_DIR is given", file=sys.stderr)
        return 1

    try:
        if not args.read_only:
            work.mkdir(parents=True, exist_ok=True)
            with open(work.parent / f"{work.name}.log", "w") as log:
                run_flow(work, log)
        values = figures(work)
    except (FlowError, OSError) as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
