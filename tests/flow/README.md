# Flow report tests

check.tcl tests the readers in flow/figures.tcl, which turn the reports of `make flow` into the figures of the flow bench. It runs from `make test` and never starts the flow itself. The cases in tests/cases/flow_* are copies of reports from a run of the flow, cut down to the lines that the readers use, with values edited where a case needs them. Each figure is stated exactly, because the readers copy numbers from the reports and do no arithmetic on them beyond a sum.

## Figures

| Folders | Report | Content |
| --- | --- | --- |
| flow_setup_worst_last, flow_setup_worst_first | setup.rpt | A recovery path with 494.519 ns and an output path with 491.88 ns, in both orders |
| flow_hold_miss_last, flow_hold_miss_first | hold.rpt | A hold miss of 31.2 ps beside a removal path with 211.2 ps, in both orders |
| flow_min_max | checks.rpt | A hold path with 211.2 ps before a setup path with 150 ps, each read by its own path type |
| flow_slack_zero | hold.rpt | A miss printed as -0.0000 and VIOLATED, which gives 0.0000 with no sign |
| flow_route_clean | 5_route_drc.rpt, 5_2_route.log, layout.rpt | An empty DRC report after iterations with 18, 7, 19 and 0 violations, and no unrouted net |
| flow_route_dirty | the same | Three violations left by the router and two unrouted nets, five in all |

## Input that must be refused

| Folders | Cause |
| --- | --- |
| flow_no_paths, flow_slack_missing, flow_slack_garbled | No path in the report, a slack line without a number, and a number with letters in it |
| flow_slack_sign | A negative slack tagged MET |
| flow_check_warning | check_setup reporting inputs without an input delay |
| flow_route_disagree, flow_route_no_count, flow_route_garbled | A DRC report with fewer records than the router counted, a log without a count, and a count that is not a number |
| flow_layout_garbled, flow_layout_twice, flow_layout_no_unrouted | An area with letters in it, every figure given twice, and no count of unrouted nets |

A missing report is a folder that does not exist (flow_none). The last two tests start flow/run.tcl without FLOW_HOME, and with its work folder inside a FLOW_HOME, both of which must fail before anything is written.
