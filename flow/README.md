# Sequencer flow

The sleep sequencer (`rtl/sequencer.sv`) is taken through the stock OpenROAD-flow-scripts flow on sky130hd at 100 MHz, from synthesis to the final routed database. `flow/sequencer_flow.py` runs the flow, times the final database at the slow and the fast corner with one corner loaded at a time, and prints three figures.

| Figure | Source |
|---|---|
| route_violations | detailed-route violations after routing, from the route stage's metrics |
| slack_slow_ns | worst of set-up and hold slack at the slow corner, in ns |
| slack_fast_ns | worst of set-up and hold slack at the fast corner, in ns |

The slack includes recovery and removal on the reset, and the 5 % derate of the SDC (early 0.95, late 1.05). The script exits non-zero if the flow fails or if a report is missing or cannot be read.

## Running it

You can run the flow alone with `make flow`. It works in `build/flow/` and leaves the flow's own folders under `build/flow/orfs/`, the per-corner slack reports (`slack_slow.rpt`, `slack_fast.rpt`) and their worst paths beside them. The sign-off bench `flow` runs the same script in its own folder:

    signoff sim signoff/bigkeep16.toml flow --corner tt

The flow uses two cores. Set `FLOW_CORES=1` to use one. `FLOW_HOME` must point to the flow's installation.

## Corners and constraints

The slow corner is sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner sky130_fd_sc_hd__ff_100C_1v95, the nearest Liberty to the project's ss_cold and ff_hot corners. Parasitics come from the flow's own extraction of the routed layout.

Port delays count from the mean clock arrival at the registers. Every input is driven by sky130_fd_sc_hd__buf_2 and every output drives 10 fF.

| Ports | Direction | Delay, max (ns) | Delay, min (ns) | Reason |
|---|---|---|---|---|
| rst_n, sleep_req, host_ce, host_we, host_a, host_d | input | 3.0 | 0.2 | launched by the host's flops at the rising edge |
| mem_q | input | 6.0 | 0.5 | the macro's read access time |
| host_q, ready | output | 2.0 | 0.0 | captured by the host's flops at the next rising edge |
| mem_ce, mem_we, mem_a, mem_d, mem_sleep | output | 2.0 | 0.0 | the macro's input latches close at the rising edge |

Note that A, D and WE pass straight through the sequencer, and mem_ce and host_q pass through one AND gate, so each of these paths has what the two port delays leave of the period (5 ns from the host to the macro, 2 ns from Q to the host).

## Settings beyond the stock flow

- `CORNERS = slow fast` with `SLOW_LIB_FILES` and `FAST_LIB_FILES`, so that the flow repairs both corners.
- `HOLD_SLACK_MARGIN = 0.1`.
- `SKIP_CTS_REPAIR_TIMING = 1`, and a post-CTS hook (`post_cts.tcl`) that sets `::clock_tree_built`, reads the SDC again, repairs timing and legalises the placement. The port delays then follow the built tree. The hook takes the SDC's path as `SEQUENCER_SDC`, because the flow has unset `SDC_FILE` by then.

## Results

A run of the sign-off bench on two cores gave these figures. The times are those of the flow, and the whole bench with both timing runs took 58 s and 69 CPU-seconds.

| Figure | Value |
|---|---|
| route_violations | 0 |
| slack_slow_ns | 0.2462 |
| slack_fast_ns | 0.2232 |
| flow wall time | 56 s |
| flow CPU time (user and system) | 66 s |

The worst set-up path runs from mem_q through the isolation gate to host_q, with 0.79 ns of slack at the slow corner. Hold is worst on the D feedthrough at both corners, where the flow leaves a bare wire from host_d to mem_d, so its slack is the input's minimum delay and the wire.
