#!/usr/bin/env python3
"""Kaoret controller flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
THREADS = 2
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
DESIGN_PATH = Path("sky130hd") / "kaoret_ctrl" / "base"
TAIL_LINES = 30

TIMING_TCL = r"""# Kaoret controller routed timing

# Load the routed design at both corners
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the constraints with the tree built
set ::clock_tree_built 1
source $::env(KAORET_SDC)
set_propagated_clock [all_clocks]

# Set the derate here as well, so that the figures do not depend on the SDC keeping it
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Find the worst slack of one corner and side
proc worst_slack {corner side} {
    set worst ""
    foreach end [find_timing_paths -path_delay $side -scenes $corner] {
        set slack [sta::time_sta_ui [$end slack]]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no constrained $side path at the $corner corner" }
    return $worst
}

# Count the final route's violations
set drc_path $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $drc_path]} { error "the router wrote no $drc_path" }
set drc [open $drc_path]
set drc_text [read $drc]
close $drc
set violations [regexp -all -line {^violation type:} $drc_text]
if {$violations == 0 && [string trim $drc_text] ne ""} { error "$drc_path holds no violation that can be read" }

# Take the worst slack of each corner and of both
set lines [list "route_violations = $violations"]
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack $corner max]
    lappend hold [worst_slack $corner min]
    lappend lines [format "setup_slack_%s_ns = %.4f" $corner [lindex $setup end]]
    lappend lines [format "hold_slack_%s_ns = %.4f" $corner [lindex $hold end]]
}
lappend lines [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
lappend lines [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

# Keep the worst paths beside the figures
set paths $::env(KAORET_PATHS)
foreach corner {slow fast} {
    foreach side {max min} {
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded -fields {slew capacitance} >> $paths
    }
}
check_setup -verbose >> $paths

# Write the figures
set report [open $::env(KAORET_REPORT) w]
puts $report [join $lines \n]
close $report
"""


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow run: {text}", file=sys.stderr, flush=True)


def make(work, target, log, extra=()):
    """Run one ORFS make target, keep its log and echo the stages it starts."""
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    environment["KAORET_REPORT"] = str(work / "flow.rpt")
    environment["KAORET_PATHS"] = str(work / "timing_paths.rpt")
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", target, *extra]
    tail = []
    with open(log, "w") as record:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment)
        for line in process.stdout:
            record.write(line)
            tail = (tail + [line.rstrip()])[-TAIL_LINES:]
            synthesis = re.search(r"/synth\.sh \S+/(\w+\.tcl)", line)
            if synthesis:
                progress(f"Running {synthesis.group(1)}, synthesis")
            elif line.startswith("Running ") and ", stage " in line:
                progress(line.strip())
        process.wait()
    if process.returncode != 0:
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make {target} exited with {process.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for the flow's logs, objects, reports and results")
    work = parser.parse_args().work.resolve()

    # Refuse a work folder in the source tree
    build = ROOT / "build"
    if work.is_relative_to(ROOT) and not work.is_relative_to(build):
        raise FlowError(f"{work} lies in the source tree; give a folder under {build} or outside the repository")

    # Check the kit and the flow
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Start from an empty work folder, so that every stage runs once
    work.mkdir(parents=True, exist_ok=True)
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder / DESIGN_PATH, ignore_errors=True)
    for name in ("flow.rpt", "timing_paths.rpt", "timing.tcl"):
        (work / name).unlink(missing_ok=True)

    # Run synthesis through the final report
    progress(f"running the flow in {work}")
    make(work, "finish", work / "flow.log")

    # Time the routed design at both corners
    progress("timing the routed design at the slow and fast corners")
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    make(work, "run", work / "timing.log", [f"RUN_SCRIPT={script}", "RUN_LOG_NAME_STEM=7_timing"])

    # Pass the figures on
    report = work / "flow.rpt"
    if not report.is_file():
        raise FlowError(f"the timing step wrote no {report}")
    text = report.read_text()
    progress(f"wrote {report}")
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow run: error: {error}", file=sys.stderr)
        sys.exit(1)
