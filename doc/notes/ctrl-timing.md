# yucan_ctrl slack against the flow's own reports

yucan_ctrl goes through the stock OpenROAD flow with CORNERS = slow fast (sky130_fd_sc_hd ss_100C_1v60 and
ff_n40C_1v95), a 5% derate in the SDC and HOLD_SLACK_MARGIN of 0.1 ns. The rows ctrl_setup_slack and
ctrl_hold_slack take the worst slack over both corners from flow/ctrl/final_timing.tcl, which reads the final
database and its SPEF into each corner by name and prints one setup and one hold slack for each corner, or the
flow's own figure where that is lower.

## What the flow reports

The finish step gives one worst setup and one worst hold slack over both corners, in 6_finish.rpt (two
decimals, setup only) and in its metrics (finish__timing__setup__ws and finish__timing__hold__ws in
logs/sky130hd/yucan_ctrl/base/6_report.json). It gives no figure for each corner, so the script stays.

## Comparison

From one run of `SIGNOFF_DIR=/tmp/ctrlflow-ci-after python3 -m yucan.ctrl_flow` on commit 1b340e0:

| Source | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| Timing script, slow corner | 5.1355 | 1.0196 |
| Timing script, fast corner | 6.9617 | 0.2558 |
| Timing script, worst | 5.1355 | 0.2558 |
| Flow's finish metrics | 5.13548 | 0.253546 |
| Timing script, SPEF read once without -corner | 5.13548 | 0.25355 |
| Rows, the lower of the script's worst and the flow's | 5.1355 | 0.2535 |
| Rows (the lower of script and flow) | 5.1355 | 0.2535 |

Setup agrees to 0.02 ps. Hold does not, because the flow's figure is 2.25 ps lower. We traced this to the way
the finish step reads the SPEF. It reads it once, without -corner, into a session with two corners, and the fast
corner is then timed on other wire loads than the SPEF's. Openroad sessions through the flow's `run` target timed
the finish database of a run of commit d3b26e6, which gave the same figures as above from the same flow settings:

- the SPEF read into each corner by name, with the flow's own 6_1_fill.sdc: 0.25580 ns of hold at fast
- the SPEF read once without -corner, as the finish step does: 0.25355 ns, with 6.01 to 6.04 fF of wire on the
  clk net at the fast corner against 6.05 fF from the SPEF at the slow corner and in the per-corner read
- one session with the fast Liberty alone and the SPEF read once: 0.25580 ns
- one session with the slow Liberty alone: 5.13548 ns of setup and 1.01964 ns of hold, as in the two-corner sessions

A session with one corner therefore agrees with the script to the picosecond, and the flow's lower hold figure
comes from its shared SPEF read, not from another database or other constraints.

## Check in every run

The timing script reads the SPEF once more without -corner after its own figures and prints those slacks as
flow_slack lines. yucan.ctrl_flow fails unless they agree with the flow's finish metrics within 0.5 ps, for setup
and for hold. That shows in every run that the script times the flow's database and constraints. The bench also
prints the flow's figures and their offsets from the script's on its error output. Each row takes the lower of
the script's worst corner and the flow's own figure, so hold reads the flow's 0.2535 ns, not 0.2558 ns.
