# Sequencer flow

`wake_seq` is placed and routed by the stock OpenROAD flow (ORFS, platform ihp-sg13g2, sg13g2_stdcell) through one script, `flow/run_flow.py`. The script reads `rtl/wake_seq.sv` as it stands, so the flow always follows the RTL. It runs the flow from synthesis to its final report in a fresh folder under build/, and then prints three figures read from the flow's own metrics:

| Figure | Meaning | Read from |
|---|---|---|
| `route_violations` | DRC faults left by the detailed router, plus nets that break the antenna rule | `5_2_route.json` |
| `setup_slack_ns` | worst setup slack over the slow and fast corners | `6_report.json` |
| `hold_slack_ns` | worst hold slack over the slow and fast corners | `6_report.json` |

The final report times the routed block with parasitics extracted by OpenRCX. `flow/corner_slack.tcl` adds each corner's worst slack to the metrics, and the script takes the worst of those and of the flow's own overall figure, so a corner that drops out of the run fails it instead of going unnoticed.

The figures are only printed when every step has run. The script exits non-zero and prints nothing on its standard output if the flow is missing, fails or runs for more than 30 minutes, if a metric is missing or not a number, if a slack is unconstrained (about 1e30), or if the final constraints no longer carry the 5% derate.

## Settings

| Setting | Value | Why |
|---|---|---|
| clock | `clk`, 1000 ns | the 1 MHz bench clock |
| input and output delays | 200 ns on every port but the clock | 20% of the period |
| input drive, output load | sg13g2_buf_1, 10 fF | the kit buffers of the chain |
| corners | slow (1.08 V, 125 C) and fast (1.32 V, −40 C), loaded in every step | the kit's Liberty corners, which enclose the specification's 0 to 70 C |
| derate | late delays × 1.05, early delays × 0.95, on cells and nets | set in the SDC, so every step and the final report see it |
| hold margin | 0.1 ns | the flow repairs hold to this margin |
| die, core | 150 × 150 um, core 20 um inside | the power ring needs a core of about 100 um |
| placement density | 0.6 | |
| clock tree | cluster size 8, buffer distance 100 um | Liberty's fanout limit of 8 binds the tree too |
| routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 | the platform's tracks miss the cells' grid |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2 | decap cells break rule M1.b |
| seed | `OR_SEED` = 1 | |

The block needs far less than its core. It has 250 cells and 3545 um² of cell area, a utilization of 31%, because the power ring and not the logic sets the size.

## Running

The flow is the `flow` bench of `signoff/wake.toml`, a command bench without corners, because the flow times its own slow and fast corners:

```
signoff sim signoff/wake.toml flow --corner tt --out build/signoff/NAME
```

There the flow works in the run's own folder. `make flow` runs the same script in build/flow and redraws `doc/wake_seq_routed.png` from the routed GDS with KLayout (`flow/run_flow.py --picture`). `python3 flow/run_flow.py --work FOLDER --report-only` prints the figures of an earlier run again.

The script uses two cores (`--cores`). Three runs of the bench below took 1 min 43 s to 1 min 53 s of wall time and 124 to 139 s of CPU, user and system together. Besides ORFS in `$FLOW_HOME`, the flow needs openroad, yosys and klayout, which merges the GDS.

## Results

From `signoff sim signoff/wake.toml flow --corner tt --out build/signoff/flowx_flow`, with the correlator and WAKE in the RTL. The CI run of commit 136fae9 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21), on the final RTL, and `make flow` after it printed the same three figures:

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| route violations | | | 0 |
| setup slack | 297.14 ns | 298.89 ns | 297.14 ns |
| hold slack | 0.476 ns | 0.196 ns | 0.196 ns |

The detailed router cleared its last faults in its fourth iteration, and no net breaks the antenna rule. The setup slack is set by the half-cycle paths into the falling-edge SMP flip-flop, where a length input arrives 200 ns after the rising edge and must settle by the falling edge at 500 ns. Logic depth does not matter at 1 MHz. The worst hold path is a register of the correlator's bit count feeding itself at the fast corner, 0.196 ns after the 5% derate and the clock tree's reconvergence credit.

Only the router's own DRC is counted. KLayout's DRC deck and an LVS of the routed GDS are not run.

![routed wake_seq](wake_seq_routed.png)
