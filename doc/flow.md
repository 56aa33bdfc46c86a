# Encoder flow

The encoder (tcam_prienc) is the macro's only logic. It registers the sixteen MATCH lines on the rising edge of clk and encodes the lowest set line into HIT and ADDR. We take it through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) from the SystemVerilog source to a routed and filled layout at 200 MHz. `flow/run.tcl` runs the flow, times the final layout at a slow and a fast corner, and prints the figures that the flow rows judge.

`make flow` and the command bench `flow` both run `tclsh flow/run.tcl`. The script works in `$SIGNOFF_DIR/flow` under signoff and in `build/flow` otherwise. It empties that folder first, because make reruns no stage when only a variable has changed. The flow's own output goes to `flow.log` there.

## Settings

The flow inputs are in `flow/tcam_prienc/`.

| Setting | Value |
| --- | --- |
| Front end | slang (SYNTH_HDL_FRONTEND) |
| Floorplan | CORE_UTILIZATION 40, PLACE_DENSITY 0.60 |
| Port buffers | outputs only (BUFFER_PORTS_ARGS -outputs) |
| Corners in the flow | slow (sky130_fd_sc_hd__ss_100C_1v60), fast (sky130_fd_sc_hd__ff_n40C_1v95) |
| Timing repair after the tree | SKIP_CTS_REPAIR_TIMING 1, then post_cts.tcl reads the SDC again with the tree built and runs repair_timing and detailed placement |
| HOLD_SLACK_MARGIN | 0.05 ns |
| Threads | NUM_CORES 2, unless set outside |
| Clock | clk, 5 ns |
| Input delay | 1.0 ns on match and rst_n, driven by sky130_fd_sc_hd__buf_2 |
| Output delay | 1.0 ns on hit and addr, 10 fF load |

The input delay is a loose bound. MATCH moves after the falling edge, and the slice bench holds it settled at the capture edge less the register's setup on transistors, so the check of that arrival is left to the bench. The match inputs get no port buffer for the same reason (see Match arrival below).

## Figures

The script reads three figures and exits non-zero when the flow fails or any of them cannot be read.

- `violations` is the number of router markers in `5_route_drc.rpt` plus the nets that break the antenna rule, from `check_antennas` on `6_final.odb`. The antenna count must agree with OpenROAD's own ANT-0002 message.
- `setup_slack_ns` and `hold_slack_ns` are the worst of the two corners. Each corner is timed in its own OpenROAD session. The session reads that corner's Liberty and `6_final.odb`, extracts the layout with the kit's OpenRCX rules (max at slow, min at fast), writes and reads the SPEF, reads the source SDC with `::clock_tree_built` set, propagates the clock and sets derates of 0.95 early and 1.05 late.

The per-corner slacks are printed as well (`setup_slack_slow_ns` and so on). The session logs `timing_slow.log` and `timing_fast.log` hold the worst paths.

## Results

These figures come from `signoff sim build/signoff-flow/try.toml flow --corner tt --out build/signoff-flow/sim`, run on 2026-12-23 on the working tree of commit 7cc79e3, with the flow bench appended to a copy of the project configuration. They are from the routed layout, extracted by OpenRCX. Such a run takes about 55 s of wall time. A run of `tclsh flow/run.tcl` with an empty HOME folder printed the same figures.

| Figure | Slow | Fast | Judged | Limit |
| --- | --- | --- | --- | --- |
| Router markers plus antenna nets | | | 0 | at most 0 |
| Setup slack (ns) | 1.0086 | 3.0218 | 1.0086 | at least 0 |
| Hold slack (ns) | 0.7407 | 0.8895 | 0.7407 | at least 0 |

| Layout | Value |
| --- | --- |
| Die | 40.99 x 40.99 um |
| Cells after synthesis | 65 (16 dfxtp_1, 16 and2_1 for the synchronous reset) |
| Cells placed, without fill | 88, including 15 tap cells, 5 output buffers and 3 clock buffers |
| Router markers | 2 after the first iteration, 0 after the second |

- The worst setup path runs from a register through the hit logic and its output buffer to the hit port, at slow.
- The worst hold path is a match input into its register at slow. Its slack is mostly the 1.0 ns input delay, which the SDC also gives as the earliest arrival.
- The flow's own final report, with both corners loaded, the platform's extraction rules and no derate, gave 1.173 ns of setup and 0.781 ns of hold slack.
- Repair after the tree found no setup or hold violation.

## Match arrival

At slow (ss, 1.60 V, 100 C) with the derates, the path from a match pin to its register's D pin is the reset gate (and2_1) and takes 0.35 ns. The register's setup is 0.25 ns and the clock tree's latency is 0.47 ns. MATCH must therefore be settled 0.13 ns ahead of the capture edge at the encoder's pins. The slice bench judges MATCH 0.36 ns ahead of that edge (`slice(capture_setup)`), so its check covers the routed encoder with 0.23 ns to spare.

## Failures

The first runs used the stock port buffers on every port. They were routed clean and met both slacks (1.0210 ns of setup and 0.9889 ns of hold slack, same command and commit). The flow had put a clkdlybuf4s15_1 delay cell on each match input, however, and the match pin then needed MATCH settled 0.45 ns ahead of the capture edge at slow, 0.09 ns more than the slice bench checks. We fixed this by buffering only the outputs. A run with no port buffers at all (DONT_BUFFER_PORTS 1, outside the script) needed 0.12 ns and had 1.3471 ns of setup slack at slow, but it left the macro's HIT and ADDR pins driven by small gates.

The script's failure paths were each run once outside the tests. With FLOW_HOME unset, and with FLOW_HOME naming a missing folder, it printed no figure and exited 1. The readers are covered by `tests/flow.test`, which checks known marker and slack counts, a clean report, the worst corner in both orders, and missing or garbled reports and logs.

The flow warns that a target density of 0.60 is too low for the free area (GPL-0302) and that the core corner was snapped to the site grid (IFP-0028). Neither changes the result.

## Power

After the two timing corners the script opens the routed encoder once more with the typical library (tt, 25 C, 1.80 V) and the nominal extraction rules, and runs `report_power` (`flow/power.tcl`). The clock is the SDC's 200 MHz clock, RST_N is held high, and each MATCH bit gets the transitions per period and the duty that it has when the search table's 16 keys repeat in order (`match_activity`, the last search wrapping to the first). The script prints `encoder_power_mw`, checked against the report's Total line. Under signoff it also runs the search bench's deck at tt with the run's own models and cells, beside the flow, and reads its `power_mw` with the search bench's post. It prints `ip_power_mw`, that power plus the encoder's, which the row `ip_power` holds to 2.7 mW.

| Run | Sequential (mW) | Combinational (mW) | Clock (mW) | Total (mW) |
| --- | --- | --- | --- | --- |
| Flow bench, search table's MATCH activity (CI run of commit 52d4432) | 0.152 | 0.089 | 0.053 | 0.293 |
