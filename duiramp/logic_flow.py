"""Routes the calibration logic through the stock OpenROAD flow and prints its worst slacks and violations."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "benches" / "logic" / "flow"
WORK = ROOT / "build" / "logic_flow"
DESIGN = "overshoot_calibration"
PLATFORM = "ihp-sg13g2"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
THREADS = 2
FLOW_MINUTES = 30
REPORT_MINUTES = 5


class FlowError(Exception):
    pass


def number(pattern, text, what):
    """The number that pattern's group catches, on exactly one line of text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{found[0]}' is not a finite number")
    return value


def slacks(text):
    """Worst setup and hold slack (ns) from a report.tcl log."""
    setup = number(r"^worst slack max (\S+)\s*$", text, "setup slack")
    hold = number(r"^worst slack min (\S+)\s*$", text, "hold slack")
    return setup, hold


def antenna_violations(text):
    nets = number(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", text, "antenna nets")
    pins = number(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$", text, "antenna pins")
    return int(nets + pins)


def drc_violations(route_log, drc_report):
    """The detailed router's last count, which must agree with the markers in its DRC report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.MULTILINE)
    if not counts:
        raise FlowError("detailed route: no violation count in its log")
    last = int(counts[-1])
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if markers != last:
        raise FlowError(f"detailed route: the log counts {last} violations and the DRC report {markers}")
    return last


def run(command, log, minutes, env=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes (log {log})") from None
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode} (log {log})")
    return Path(log).read_text()


def route():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         f"LOGIC_ROOT={ROOT}"], WORK / "flow.log", FLOW_MINUTES)
    return Path(flow_home)


def report(flow_home):
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt",
                 logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    setups, holds, antennas = {}, {}, {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, LOGIC_ODB=str(results / "6_final.odb"), LOGIC_SPEF=str(results / "6_final.spef"),
                   LOGIC_SDC=str(FLOW / "constraint.sdc"),
                   LOGIC_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty))
        text = run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(FLOW / "report.tcl")],
                   WORK / f"report_{corner}.log", REPORT_MINUTES, env)
        setups[corner], holds[corner] = slacks(text)
        antennas[corner] = antenna_violations(text)

    drc = drc_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())
    for corner in LIBERTY:
        print(f"{corner}_setup_slack_ns = {setups[corner]:.3f}")
        print(f"{corner}_hold_slack_ns = {holds[corner]:.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {max(antennas.values())}")
    print(f"setup_slack_ns = {min(setups.values()):.3f}")
    print(f"hold_slack_ns = {min(holds.values()):.3f}")
    print(f"violations = {drc + max(antennas.values())}")


def main():
    try:
        report(route())
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
