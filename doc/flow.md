# OpenROAD flow of the FSM

The sequencer (rtl/shine_fsm.sv, module shine_fsm) goes through the stock OpenROAD-flow-scripts flow for the ihp-sg13g2 platform, from Yosys to a routed and filled layout. `make flow` runs flow/run_flow.py, which calls the flow's own Makefile in $FLOW_HOME (default /opt/orfs/flow) with DESIGN_CONFIG=flow/config.mk and all its results, logs, objects and reports under build/flow/. The script empties build/flow first, so every figure comes from the run that printed it.

Once the flow has finished, flow/timing.tcl reads 6_final.odb and the flow's extracted 6_final.spef into OpenROAD, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell Liberty from $PDK_ROOT/ihp-sg13g2/libs.ref, the source constraints (flow/constraint.sdc) and a propagated clock. It stops if check_setup finds an unclocked register or an unconstrained port. Every cell and net delay is then derated by 5% (0.95 early, 1.05 late), and the worst setup and hold slack over both corners and both path groups (clk and the asynchronous reset's recovery and removal) are printed. The router's violations are counted in its report (5_route_drc.rpt), and the script fails if that count differs from the last count in the router's log or if the router did not finish. A missing or unreadable report stops the script with a non-zero exit, never with a zero figure.

## Constraints

| Constraint | Value | Reason |
|---|---|---|
| Clock on CLK | 10 ns | the bench's 100 MHz clock |
| Input delay, every input but CLK | 2 ns | 20% of the period. TRIG, CMP, OVER, EXT_TRIG and MODE pass two flip-flops, so this only bites on CMP to TOT and on the release of RST_N |
| Output delay, every output | 2 ns | 20% of the period |
| Output load | 20 fF | a level_up input, about 4 um2 of hv gate |

## Settings that are not stock

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (enums, typedefs, always_ff). read_slang is built into Yosys |
| TYP_LIB_FILES, SLOW_LIB_FILES, FAST_LIB_FILES | the kit's sg13g2_stdcell Liberty | the same views that the timing check reads. The platform's copies are an older revision |
| CORNERS | slow fast | the stock flow repairs only one corner otherwise |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with room for the 5% derate |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | a small block with room to route |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid. The platform's tracks miss it |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 instead of 0.05 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells. The stock list adds them after detailed routing, where they have not been clean on this kit |
| NUM_CORES | 2 | the flow shares the machine with the simulations |

The tracks and the layer adjustment are what matter for the run time. With the platform's tracks and adjustment, the same design took 213 s instead of 95 s (global and detailed routing 144 s instead of 38 s), with the same slack and no violations. In these runs the other settings did not change the figures. The flow found no hold violation to repair after the clock tree or after global routing, and runs without CORNERS, with HOLD_SLACK_MARGIN = 0 or with the stock CTS settings gave the same slack within 7 ps. They stay because they are what keeps the flow's own repair in line with this check when the RTL grows.

## Results

From the flow bench in the clean-clone CI run of commit e3cc14f, which runs `python3 flow/run_flow.py` once (the bench has no corners of its own). The first runs of the flow, before the sequencer's CMP count changed, gave 5.5748 ns and 0.1113 ns.

| Figure | Value | Limit | Where |
|---|---|---|---|
| setup_slack_ns | 5.5671 ns | at least 0 | slow, CMP to TOT through one AND gate |
| hold_slack_ns | 0.1118 ns | at least 0 | fast, ext_sync[0] to ext_sync[1] (mode_meta[1] to mode_sync[1] in the first runs) |
| route_violations | 0 | at most 0 | 5_route_drc.rpt |

In those first runs the routed block held 227 cells without fillers (42 flip-flops, 133 multi-input gates, 12 inverters, 25 buffers that the resizer added, 9 clock buffers and 6 clock inverters) on 3827 um2 of cell area, 33% of a 107 um square core. The die is 144 um square, including the power rings. Yosys mapped 191 cells (3569 um2) before placement. The clock tree has a setup skew of 30 ps. No net breaks a max slew, max capacitance or max fanout limit at either corner, and no antenna violation remains.

The whole run took 82 to 101 s of wall time on 2 threads in those runs and 118 s in the CI run (about 1.6 CPU-minutes, with 51 s inside the flow's steps, of which detailed routing is 27 s). `make flow` gave the same three figures.

## What is not covered

The flow's `make lvs` fails as installed, so no LVS of the logic is taken from it, and the flow's KLayout DRC was not run. The figures come from one run of the flow at one seed, and the slack is OpenROAD's own static timing on the flow's extraction, not a separate sign-off tool.
