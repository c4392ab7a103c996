"""Sequencer through the stock OpenROAD flow, with its routing violations and worst slack at each corner."""

import math
import os
import resource
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "apura_seq.sdc"
CORNER_STA = ROOT / "flow" / "corner_sta.tcl"
STAGES = Path("ihp-sg13g2") / "apura_seq" / "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    """A report is missing, or a line that a figure needs is absent or unreadable."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def last_count(tag, pattern, text, what):
    """The number in the last line that starts with tag, which must read as pattern."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(tag)]
    if not lines:
        raise ReportError(f"no line with {what}")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise ReportError(f"unreadable line with {what}: {lines[-1]}")
    return int(match.group(1))


def route_violations(route_log, drc_report):
    """Violations left by detailed routing, the router's last count, which its report must list."""
    done = route_log.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise ReportError("detailed routing did not complete")
    count = last_count("[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                       route_log[:done], "the router's violation count")
    listed = len(re.findall(r"^violation type: \S", drc_report, re.MULTILINE))
    if listed != count or (count == 0 and drc_report.strip()):
        raise ReportError(f"the router counted {count} violations and its report lists {listed}")
    return count


def antenna_violations(route_log, antenna_report):
    """Nets over an antenna ratio in the check after detailed routing, which its report must list."""
    done = route_log.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise ReportError("detailed routing did not complete")
    count = last_count("[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                       route_log[done:], "the antenna check's net count after routing")
    listed = len(re.findall(r"^Net: \S", antenna_report, re.MULTILINE))
    if listed != count or (count == 0 and antenna_report.strip()):
        raise ReportError(f"the antenna check counted {count} nets and its report lists {listed}")
    return count


def corner_slack(report, corner):
    """Worst setup and hold slack in ns from the report of flow/corner_sta.tcl at one corner."""
    lines = report.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"the timing report is not of the {corner} corner")

    slack = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", report, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{len(values)} lines of worst {kind} slack at the {corner} corner")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"worst {kind} slack at the {corner} corner reads {values[0]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"no constrained {kind} path at the {corner} corner")
        slack[kind] = value

    # check_setup lists unclocked registers, unconstrained endpoints and loops, and nothing when clean
    marker = "== check_setup"
    if marker not in lines:
        raise ReportError(f"no check_setup section at the {corner} corner")
    findings = [line for line in lines[lines.index(marker) + 1:] if line.strip()]
    if findings:
        raise ReportError(f"check_setup at the {corner} corner: {findings[0]}")
    return slack["max"], slack["min"]


def figures(work):
    """Every figure of a finished run in the folder work."""
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    route_log = read_report(logs / "5_2_route.log")
    result = {
        "route_violations": route_violations(route_log, read_report(reports / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(route_log, read_report(reports / "drt_antennas.log")),
    }
    result["violations"] = result["route_violations"] + result["antenna_violations"]
    for corner in CORNERS:
        setup, hold = corner_slack(read_report(work / f"sta_{corner}.rpt"), corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        result[f"slack_{corner}_ns"] = min(setup, hold)
    return result


def run(command, work, log, environment):
    with open(work / log, "w") as output:
        done = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (work / log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{command[0]} failed with exit code {done.returncode}, see {work / log}:\n"
                           + "\n".join(tail))


def corner_libraries(make, work, environment):
    """The Liberty files that the flow read for each corner."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    run(make + [f"print-{name}" for name in names], work, "corners.log", environment)
    printed = (work / "corners.log").read_text()
    libraries = {}
    for corner, name in zip(CORNERS, names):
        match = re.search(rf"^{name}: (.+)$", printed, re.MULTILINE)
        if not match or not all(Path(path).is_file() for path in match.group(1).split()):
            raise ReportError(f"the flow names no readable Liberty for the {corner} corner")
        libraries[corner] = match.group(1).strip()
    return libraries


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")

    # Earlier results are removed, so that none of them is read as this run's.
    signoff = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff) / "orfs" if signoff else ROOT / "build" / "flow" / "apura_seq"
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for report in work.glob("sta_*.rpt"):
        report.unlink()

    # Variables of a calling make would override the flow's own, and abc hangs with a long TMPDIR.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    cores = len(os.sched_getaffinity(0))
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={STAGES.name}", f"NUM_CORES={cores}"]
    run(make, work, "flow.log", environment)

    results = work / "results" / STAGES
    for corner, libraries in corner_libraries(make, work, environment).items():
        corner_environment = dict(environment, APURA_CORNER=corner, APURA_LIBERTY=libraries,
                                  APURA_ODB=str(results / "6_final.odb"),
                                  APURA_SPEF=str(results / "6_final.spef"), APURA_SDC=str(SDC),
                                  APURA_REPORT=str(work / f"sta_{corner}.rpt"))
        run(["openroad", "-exit", "-no_init", str(CORNER_STA)], work, f"sta_{corner}.log", corner_environment)

    result = figures(work)
    print(f"route_violations = {result['route_violations']}")
    print(f"antenna_violations = {result['antenna_violations']}")
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        for name in (f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns", f"slack_{corner}_ns"):
            print(f"{name} = {result[name]:.3f}")
    # CPU of this script and every program the flow ran, for CI's table
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, RuntimeError) as error:
        print(f"sequencer flow: {error}", file=sys.stderr)
        sys.exit(1)
