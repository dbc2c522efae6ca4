#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, then its slack at the slow and fast Liberty corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

POST_CTS = """\
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
"""

STA = """\
read_liberty {lib}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
puts "== checks"
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== setup"
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -digits 4
puts "== end"
"""

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
COMPLETE = "Complete detail routing."


def worst_slack(lines):
    """Smallest slack among the paths of one section; any slack line not understood fails."""
    values = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ValueError(f"unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        if (match.group(2) == "MET") != (value >= 0):
            raise ValueError(f"slack sign against its verdict: {line.strip()}")
        values.append(value)
    if not values:
        raise ValueError("no path in the section")
    return min(values)


def parse_timing(text):
    """Worst setup and hold slack in ns from one corner's STA log; any unconstrained path or electrical
    violation reported ahead of them fails."""
    names = ("== checks", "== setup", "== hold", "== end")
    lines = text.splitlines()
    markers = {}
    for index, line in enumerate(lines):
        if line.strip() in names:
            if line.strip() in markers:
                raise ValueError(f"section {line.strip()} twice")
            markers[line.strip()] = index
    if set(markers) != set(names):
        raise ValueError("timing report cut short or missing a section")
    starts = [markers[name] for name in names]
    if starts != sorted(starts):
        raise ValueError("timing report sections out of order")
    checks = [line for line in lines[starts[0] + 1:starts[1]] if line.strip()]
    if checks:
        raise ValueError(f"timing checks not clean: {checks[0].strip()}")
    setup = worst_slack(lines[starts[1] + 1:starts[2]])
    hold = worst_slack(lines[starts[2] + 1:starts[3]])
    return setup, hold


def parse_route(text):
    """Violations left by the detailed router: the count after its last iteration, which the router must
    have closed."""
    lines = text.splitlines()
    counts = [(index, int(match.group(1))) for index, match in enumerate(map(VIOLATIONS.search, lines)) if match]
    if not counts:
        raise ValueError("the route log gives no violation count")
    last, count = counts[-1]
    if not any(COMPLETE in line for line in lines[last + 1:]):
        raise ValueError("the detailed router did not finish after its last count")
    return count


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed with {result.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq_flow") / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    (work / "post_cts.tcl").write_text(POST_CTS)

    # flow
    environment = dict(os.environ, RAPWIN_ROOT=str(ROOT), SEQUENCER_WORK=str(work), PDK_ROOT=str(PDK_ROOT),
                       NUM_CORES="2")
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}", "finish"]
    run(command, work / "flow.log", env=environment)
    results = work / "results/sky130hd/sequencer/base"
    logs = work / "logs/sky130hd/sequencer/base"
    figures = {"route_violations": parse_route((logs / "5_2_route.log").read_text())}

    # slack at each corner
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise ValueError(f"the flow left no {path.name}")
    for corner, library in CORNERS.items():
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA.format(lib=library, odb=results / "6_final.odb", spef=results / "6_final.spef",
                                     sdc=ROOT / "flow/constraint.sdc"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)], log)
        setup, hold = parse_timing(log.read_text())
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"seq_flow: {error}")
