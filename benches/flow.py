#!/usr/bin/env python3
"""Self-test place and route bench."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SLACK_SCRIPT = ROOT / "flow" / "report_slack.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_LIMIT_S = 1800
STA_LIMIT_S = 300
FAILED_SLACK = -999.0
FAILED_COUNT = 999999


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def give_up(reason):
    progress(reason)
    for corner in LIBERTY:
        print(f"setup_{corner}_ns = {FAILED_SLACK}")
        print(f"hold_{corner}_ns = {FAILED_SLACK}")
    print(f"route_violations = {FAILED_COUNT}")
    print(f"antenna_violations = {FAILED_COUNT}")
    sys.exit(1)


def run(command, log, limit, environment=None):
    progress(" ".join(str(part) for part in command))
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=limit,
                                    env=environment)
    except subprocess.TimeoutExpired:
        give_up(f"{command[0]} ran past {limit} s, log in {log}")
    except OSError as error:
        give_up(f"{command[0]} could not start: {error}")
    if result.returncode != 0:
        give_up(f"{command[0]} exited with {result.returncode}, log in {log}")
    return Path(log).read_text(errors="replace")


def last_number(pattern, path):
    """Return the last integer that pattern captures in a report, or give up."""
    if not path.is_file():
        give_up(f"{path} is missing")
    found = re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        give_up(f"no line matching '{pattern}' in {path}")
    return int(found[-1])


def corner_slack(work, result, corner):
    """Time the routed netlist with one corner's Liberty and return setup and hold slack."""
    environment = dict(os.environ)
    environment["FLOW_RESULT"] = str(result)
    environment["FLOW_LIBERTY"] = str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
                                      / LIBERTY[corner])
    environment["FLOW_SDC"] = str(SDC)
    text = run(["sta", "-no_init", "-exit", SLACK_SCRIPT], work / f"sta_{corner}.log", STA_LIMIT_S, environment)

    trouble = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    if trouble:
        give_up(f"{corner}: OpenSTA reported: {trouble[0]}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    try:
        electrical = int(figures["electrical_violations"])
        setup = float(figures["setup_slack_ns"])
        hold = float(figures["hold_slack_ns"])
    except (KeyError, ValueError):
        give_up(f"{corner}: slack not found in {work / f'sta_{corner}.log'}")
    if electrical:
        give_up(f"{corner}: {electrical} slew, capacitance or fanout violations")
    progress(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    return setup, hold


def main():
    if not os.environ.get("FLOW_HOME"):
        give_up("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_work")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Place and route
    start = time.monotonic()
    run(["sh", RUN_SCRIPT, work / "orfs"], work / "flow.log", FLOW_LIMIT_S)
    progress(f"place and route took {time.monotonic() - start:.0f} s")

    result = work / "orfs" / "results" / "ihp-sg13g2" / "self_test" / "base"
    logs = work / "orfs" / "logs" / "ihp-sg13g2" / "self_test" / "base"
    reports = work / "orfs" / "reports" / "ihp-sg13g2" / "self_test" / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
        if not (result / name).is_file():
            give_up(f"the flow left no {name}")

    # Read the routing checks
    route = last_number(r"Number of violations = (\d+)", logs / "5_2_route.log")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        give_up(f"{drc_report} is missing")
    route = max(route, len(re.findall(r"^\s*violation type", drc_report.read_text(), re.MULTILINE)))
    # The antenna report lists only violators, so the counts come from the routing log.
    if not (reports / "drt_antennas.log").is_file():
        give_up("the flow left no antenna report")
    antenna = max(last_number(r"Found (\d+) net violations", logs / "5_2_route.log"),
                  last_number(r"Found (\d+) pin violations", logs / "5_2_route.log"))
    progress(f"{route} routing and {antenna} antenna violations")

    # Time each corner alone
    slack = {corner: corner_slack(work, result, corner) for corner in LIBERTY}

    for corner, (setup, hold) in slack.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")


if __name__ == "__main__":
    main()
