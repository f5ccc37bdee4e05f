# Controller flow

The controller (rtl/kaoret_ctrl.sv) is placed and routed on sky130hd by the
stock OpenROAD-flow-scripts in $FLOW_HOME. Yosys reads the SystemVerilog
through its slang front end, and the flow takes the design from synthesis
through floorplan, placement, clock tree, a single route and the final report
on an 80 um by 80 um die. The routed design is then timed in OpenROAD's
OpenSTA at the slow and fast corners.

## Running the flow

You run the flow into a work folder of your choice, outside the source tree
or under build/:

    python3 flow/run.py build/flow/orfs

The script empties the controller's folders in the work folder first, so that
every stage runs once, and uses at most 2 threads. It takes about a minute of
wall time and a little more of CPU. The sign-off runs it through its `flow`
bench:

    signoff sim signoff/kaoret.toml flow --corner tt --out build/flow

The bench prints the three figures below and fails on a failed flow step or a
report that is missing or can't be read.

## Constraints and corners

The clock is 50 MHz. The flow repairs setup and hold at both corners, with a
hold margin of 0.1 ns, and repairs again once the clock tree is built, after
the SDC has been read again. The port budgets then count from the mean clock
arrival at the registers, which `at_mean_arrival` of /opt/signoff/sdc.tcl
finds.

| Corner | Liberty | Derate |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | 0.95 early, 1.05 late, on cells and nets |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 0.95 early, 1.05 late, on cells and nets |

| Port constraint | Value |
|---|---|
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| input delay, rst_n included | 0.5 ns to 6 ns |
| output delay | 0 ns to 6 ns |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 10 fF |

Both corners are timed on the one SPEF that OpenRCX extracts with the
platform's rules, so wire delay has no corner of its own.

## Results

The work folder contains flow.rpt with the figures, timing_paths.rpt with the
worst paths of each corner, and the flow's own logs, reports and results.

A `signoff sim` run of the flow bench on the working tree, before the CI run
whose figures the top-level README gives, read:

| Figure | Value | Where |
|---|---|---|
| route_violations | 0 | final detailed route |
| setup_slack_ns | 11.06 | slow, sleep to the sequencer's clock gate |
| hold_slack_ns | 0.24 | fast, we_q to itself |

The route violations are counted in the detailed router's report of its last
pass (5_route_drc.rpt).

## LVS

The flow's `make lvs` fails as installed and is not counted. KLayout stops
while it reads the platform's cell netlist (sky130hd.cdl), before any
comparison is made:

    ERROR: In $FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs: Pin count mismatch between circuit definition and circuit call: 6 expected, got 7 (definition maybe implicit somewhere before) in .../6_final_concat.cdl, line 11392 in Netlist::read

The line lies in the subcircuit sky130_fd_sc_hd__macro_sparecell of the
platform's netlist, and the platform's netlist alone fails in the same way.
