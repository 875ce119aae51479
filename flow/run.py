#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = "sky130hd/sequencer/base"


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.stderr.write(f"flow: {message}\n")
    sys.exit(1)


def make(targets, log, extra=()):
    command = [
        "make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={ROOT}/flow/config.mk",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={os.environ.get('NUM_CORES', '2')}",
        *extra, *targets,
    ]
    # yosys-abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"make {' '.join(targets)} exited with {result.returncode}", log)


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        fail(f"no single {name} in the timing log", log)
    return float(found[0])


def main():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")

    # a fresh run, so that no report of an earlier one is counted
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    make(["finish", "drc"], WORK / "flow.log")

    timing_log = WORK / "timing.log"
    make(["run"], timing_log, [f"RUN_SCRIPT={ROOT}/flow/timing.tcl"])
    text = timing_log.read_text(errors="replace")
    setup = figure(text, "setup_slack_ns", timing_log)
    hold = figure(text, "hold_slack_ns", timing_log)

    # routing and antenna counts from the router's metrics, DRC from KLayout
    metrics_file = WORK / "logs" / STAGE / "5_2_route.json"
    drc_file = WORK / "reports" / STAGE / "6_drc_count.rpt"
    try:
        metrics = json.loads(metrics_file.read_text())
        routing = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
        drc = int(drc_file.read_text().strip())
        # a KLayout run cut short leaves a database that does not parse
        ElementTree.parse(drc_file.with_name("6_drc.lyrdb"))
    except (OSError, KeyError, ValueError, ElementTree.ParseError) as error:
        fail(f"violation count missing: {error}")
    if min(routing, antenna, drc) < 0:
        fail(f"negative violation count: routing {routing}, antenna {antenna}, drc {drc}")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {routing + antenna + drc}")


if __name__ == "__main__":
    main()
