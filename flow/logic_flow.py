"""Stock OpenROAD flow of sar_logic on IHP SG13G2, and its routing and slack figures."""

import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILES = ["flow/config.mk", "flow/sar_logic.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
                "rtl/sar_logic.sv"]
LOGS = "logs/ihp-sg13g2/sar_logic/base"

# figure: (metrics file, keys summed)
FIGURES = {
    "route_violations": ("5_2_route.json", ["detailedroute__route__drc_errors",
                                            "detailedroute__antenna__violating__nets"]),
    "worst_setup_slack_ns": ("6_report.json", ["finish__timing__setup__ws"]),
    "worst_hold_slack_ns": ("6_report.json", ["finish__timing__hold__ws"]),
}


class FlowError(Exception):
    pass


def read_metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return value


def read_figures(log_dir):
    """The three figures from the metrics that ORFS writes after routing and in its final report."""
    figures = {}
    for name, (file_name, keys) in FIGURES.items():
        figures[name] = sum(read_metric(Path(log_dir) / file_name, key) for key in keys)
    return figures


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    design = work / "design"
    design.mkdir(parents=True)
    for name in DESIGN_FILES:
        shutil.copy(ROOT / name, design)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    # One core, so that the flow is repeatable and stays within its share
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}, see {work / 'flow.log'}")
    return read_figures(work / LOGS)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_flow"
    try:
        figures = run_flow(run_dir.resolve() / "orfs")
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
