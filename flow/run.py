#!/usr/bin/env python3
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
DESIGN_PATH = pathlib.Path("sky130hd") / "sequencer" / "base"
NUM_CORES = 2

# A slack this large means that no path was timed.
NO_PATH_SLACK = 1e29


class FlowError(Exception):
    pass


# REPORTS

def read_metric(path, key):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value}")
    return value


def read_count(path, key):
    value = read_metric(path, key)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: {key} is not a count: {value!r}")
    return int(value)


def read_slack(path, key):
    value = read_metric(path, key)
    if abs(value) >= NO_PATH_SLACK:
        raise FlowError(f"{path}: {key} is {value:g}, so no path was timed")
    return value


def count_drc_items(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such DRC report")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a report database ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no items section")
    return len(items.findall("item"))


def figures(work):
    logs = pathlib.Path(work) / "logs" / DESIGN_PATH
    reports = pathlib.Path(work) / "reports" / DESIGN_PATH
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    violations = (read_count(route, "detailedroute__route__drc_errors")
                  + read_count(route, "detailedroute__antenna__violating__nets")
                  + count_drc_items(reports / "6_drc.lyrdb"))
    return {
        "violations": violations,
        "setup_slack_ns": read_slack(final, "finish__timing__setup__ws"),
        "hold_slack_ns": read_slack(final, "finish__timing__hold__ws"),
    }


# FLOW

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder).resolve() if folder else ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not (pathlib.Path(pdk_root) / "sky130A").is_dir():
        raise FlowError(f"no SKY130 kit under {pdk_root}")

    # The flow's make rules do not follow changes to the configuration, so
    # every run starts from synthesis.
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"PDK_ROOT={pdk_root}", f"NUM_CORES={NUM_CORES}", "finish", "drc"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed with {result.returncode}, see {log}")


def main():
    work = run_folder()
    try:
        run_flow(work)
        results = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {results['violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
