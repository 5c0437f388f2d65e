import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "mekref_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
LIBERTY = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
CHECKS = ("max slew", "max cap", "max fanout")
SLACKS = ("setup", "hold", "flag_setup", "flag_hold")
GROUPS = ("Sequential", "Combinational", "Clock")


class ReportError(RuntimeError):
    """A report of the flow is missing or can't be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from error


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, counted in its log and listed in its report."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log gives no count of violations")
    final = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    if listed != final:
        raise ReportError(f"the route log counts {final} violations and the DRC report lists {listed}")
    return final


def antenna_violations(route_log):
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations\.", route_log)
    if not counts:
        raise ReportError("the route log gives no antenna check")
    return int(counts[-1])


def check_violations(finish_report):
    """Max slew, capacitance and fanout violations of the final report."""
    counts = {}
    for check in CHECKS:
        found = re.findall(rf"^{check} violation count (\S+)\s*$", finish_report, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise ReportError(f"the final report gives no single {check} violation count")
        counts[check] = int(found[0])
    return counts


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what} reads '{text}', not a number") from None


def corner_slacks(corners_report):
    """Setup and hold slack at each corner, of every path and of the paths from the
    window flags, from the lines 'CORNER CHECK SLACK'."""
    slacks = {}
    for line in corners_report.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in SLACKS:
            raise ReportError(f"unexpected line in the corner report: '{line}'")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"the corner report gives {fields[1]} at {fields[0]} twice")
        slacks[key] = number(fields[2], f"{fields[1]} slack at {fields[0]}")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in SLACKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"the corner report gives no {', '.join(missing)}")
    return slacks


def corner_power(finish_report):
    """Total power in W at each corner, and that of each group, from the final
    report's power tables."""
    section = finish_report.split("finish report_power", 1)
    if len(section) != 2:
        raise ReportError("the final report has no power section")
    power = {}
    groups = {}
    corner = None
    for line in section[1].splitlines():
        if line.startswith("=" * 10):
            break
        heading = re.match(r"Corner: (\S+)$", line.strip())
        fields = line.split()
        if heading:
            corner = heading.group(1)
            groups[corner] = {}
        elif corner is not None and fields and fields[0] in GROUPS + ("Total",):
            if len(fields) < 5:
                raise ReportError(f"the power table at {corner} has a short {fields[0]} line")
            value = number(fields[4], f"{fields[0]} power at {corner}")
            if fields[0] == "Total":
                power[corner] = value
                corner = None
            else:
                groups[corner][fields[0].lower()] = value
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise ReportError(f"the final report gives no total power at {', '.join(missing)}")
    short = [corner for corner in CORNERS if len(groups[corner]) != len(GROUPS)]
    if short:
        raise ReportError(f"the power table at {', '.join(short)} lacks a group")
    return power, groups


def figures(reports, logs):
    route_log = read(Path(logs) / "5_2_route.log")
    finish_report = read(Path(reports) / "6_finish.rpt")
    drc = route_violations(route_log, read(Path(reports) / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)
    checks = check_violations(finish_report)
    slacks = corner_slacks(read(Path(reports) / "6_corners.rpt"))
    power, groups = corner_power(finish_report)
    return {
        "drc": drc,
        "antenna": antenna,
        "checks": checks,
        "violations": drc + antenna + sum(checks.values()),
        "slacks": slacks,
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "flag_setup_slack_ns": min(slacks[corner, "flag_setup"] for corner in CORNERS),
        "flag_hold_slack_ns": min(slacks[corner, "flag_hold"] for corner in CORNERS),
        "power_w": power,
        "power_groups_w": groups,
    }


def run_flow(folder, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not name the OpenROAD flow's folder")
    liberty = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    missing = [name for name in LIBERTY if not (liberty / name).is_file()]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in {liberty} (PDK_ROOT)")

    # every run starts from synthesis, so the figures come from this run
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stage, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={cores}"]
    # a parent make's job server and flags must not reach the flow's own make,
    # which then ran its floorplan steps out of order under make -j in CI
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(folder / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (folder / "make.log").read_text().splitlines()[-20:]
        raise RuntimeError("the flow stopped (exit {}), see {}:\n{}".format(
            result.returncode, folder / "make.log", "\n".join(tail)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)

    folder = args.dir.resolve()
    start = time.time()
    if not args.reports_only:
        try:
            run_flow(folder, args.cores)
        except RuntimeError as error:
            print(error, file=sys.stderr)
            return 1

    stage = Path(PLATFORM) / DESIGN / "base"
    try:
        result = figures(folder / "reports" / stage, folder / "logs" / stage)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1

    slacks = result["slacks"]
    print("violations: route {}, antenna {}, {}".format(
        result["drc"], result["antenna"],
        ", ".join(f"{check} {count}" for check, count in result["checks"].items())))
    for check in SLACKS:
        print(f"{check.replace('_', ' ')} slack, ns: " + ", ".join(
            f"{corner} {slacks[corner, check]:.4f}" for corner in CORNERS))
    for corner in CORNERS:
        print(f"power at {corner} by group, uW: " + ", ".join(
            f"{group} {watts * 1e6:.1f}" for group, watts in result["power_groups_w"][corner].items()))
    if not args.reports_only:
        children = os.times()
        print(f"wall seconds {time.time() - start:.0f}, "
              f"cpu seconds {children.children_user + children.children_system:.0f}")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"flag_setup_slack_ns = {result['flag_setup_slack_ns']:.4f}")
    print(f"flag_hold_slack_ns = {result['flag_hold_slack_ns']:.4f}")
    for corner in CORNERS:
        print(f"power_{corner}_uw = {result['power_w'][corner] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
