#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
CONFIG = HERE / "config.mk"
SDC = HERE / "sialo_test.sdc"
DESIGN = "sky130hd/sialo_test/base"

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {
    "slow": ("ss_100C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
}

# one corner loaded a session, as sign-off times it
CORNER_TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}

check_setup -verbose > {report}
set out [open {report} a]
puts $out "end of check_setup"
puts $out "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $out "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
close $out
report_checks -path_delay max -sort_by_slack -group_path_count 5 -digits 3 >> {report}
report_checks -path_delay min -sort_by_slack -group_path_count 5 -digits 3 >> {report}
"""


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise ValueError(f"no {what} in the report")
    return int(counts[-1])


def route_violations(route_log):
    return last_count(route_log, r"DRT-0199\]\s+Number of violations = (\d+)\.", "routing violation count")


def antenna_violations(route_log):
    return last_count(route_log, r"ANT-0002\] Found (\d+) net violations\.", "antenna check")


def route_drc_markers(report):
    markers = 0
    for line in report.splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            markers += 1
        elif line and not line.startswith(("srcs:", "bbox = ")):
            raise ValueError(f"unread line in the route DRC report: {line!r}")
    return markers


def klayout_drc_items(lyrdb):
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ValueError(f"KLayout DRC report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError("KLayout DRC report has no item list")
    return len(items.findall("item"))


# an SDC pattern that matches nothing drops its exception with only a warning
def timing_log_problems(log):
    return [line for line in log.splitlines() if line.startswith(("[WARNING STA", "[ERROR"))]


def corner_slacks(report):
    """Worst setup and hold slack in ns from one corner's report."""
    head, marker, _ = report.partition("end of check_setup")
    if not marker:
        raise ValueError("timing report has no check_setup section")
    if head.strip():
        raise ValueError(f"check_setup found problems: {head.strip().splitlines()[0]}")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)$", report, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"timing report has {len(values)} lines of {name}")
        try:
            value = float(values[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {values[0]!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ValueError(f"{name} = {values[0]} has no constrained path")
        slacks[name] = value
    return slacks


def figures(folder):
    """Violations and worst slacks from the reports of a finished flow."""
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    route_log = (logs / "5_2_route.log").read_text()
    violations = (
        route_violations(route_log)
        + antenna_violations(route_log)
        + route_drc_markers((reports / "5_route_drc.rpt").read_text())
        + klayout_drc_items((reports / "6_drc.lyrdb").read_text())
    )
    result = {"violations": violations}
    corners = {name: corner_slacks((folder / f"timing_{name}.rpt").read_text()) for name in CORNERS}
    for name, slacks in corners.items():
        result[f"setup_slack_{name}_ns"] = slacks["setup_slack_ns"]
        result[f"hold_slack_{name}_ns"] = slacks["hold_slack_ns"]
    result["setup_slack_ns"] = min(slacks["setup_slack_ns"] for slacks in corners.values())
    result["hold_slack_ns"] = min(slacks["hold_slack_ns"] for slacks in corners.values())
    return result


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    flow_home = Path(flow_home).resolve()
    if not work.is_absolute():
        raise SystemExit(f"work folder {work} must be absolute")
    if work.resolve().is_relative_to(flow_home):
        raise SystemExit(f"work folder {work} is inside {flow_home}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or shutil.which("openroad") is None:
        raise SystemExit("PDK_ROOT or openroad is missing")

    # stale results would let make skip the run
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", "finish", "drc"]
    with open(work / "flow.log", "w") as log:
        if subprocess.run(make, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise SystemExit(f"flow failed, see {work / 'flow.log'}")
    time_corners(work, pdk_root)


def time_corners(work, pdk_root):
    for name, (liberty, rules) in CORNERS.items():
        script = work / f"timing_{name}.tcl"
        script.write_text(CORNER_TCL.format(
            odb=work / "results" / DESIGN / "6_final.odb",
            liberty=Path(pdk_root) / LIBERTY.format(liberty),
            sdc=SDC,
            rules=Path(pdk_root) / RC_RULES.format(rules),
            report=work / f"timing_{name}.rpt",
        ))
        log = work / f"timing_{name}.log"
        with open(log, "w") as output:
            command = ["openroad", "-no_init", "-no_splash", "-exit", str(script)]
            if subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode != 0:
                raise SystemExit(f"timing at the {name} corner failed, see {log}")
        problems = timing_log_problems(log.read_text())
        if problems:
            raise SystemExit(f"timing at the {name} corner: {problems[0]}")


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of sialo_test on sky130hd")
    parser.add_argument("--work", type=Path, help="absolute work folder, default $SIGNOFF_DIR/orfs")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    work = args.work
    if work is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("--work is needed outside signoff")
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"

    if not args.reports_only:
        run_flow(work, args.cores)
    try:
        result = figures(work)
    except (OSError, ValueError) as error:
        raise SystemExit(f"flow reports: {error}")
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
