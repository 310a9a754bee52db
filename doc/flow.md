# Trim engine hardening

The trim engine (`rtl/trim_engine.sv`) is synthesised, placed and routed by the stock
OpenROAD flow (ORFS, in `$FLOW_HOME`) on its ihp-sg13g2 platform. We keep the flow as installed
and give it only a design configuration, the constraints and five short Tcl hooks, all under
`flow/`. One script, `flow/run.sh`, runs the flow into the folder it is given and then reads
the final reports.

    make flow                                                   # into build/flow
    signoff sim signoff/haysplit.toml flow --corner tt --out build/sim/flow

`make flow` and the sign-off bench `flow` call the same script, on two cores and on every core
(`NUM_CORES`). The script needs `$FLOW_HOME` (default `/opt/orfs/flow`) and nothing from the home
folder, since it points `HOME` into its output folder. The flow's own platform files carry the
kit's Liberty, LEF and GDS, so no other kit path is read.

## Figures

The script prints four figures, and it stops with an error, printing none of them, when a
report is missing or a count cannot be read from it.

| figure | what it counts |
|---|---|
| violations | detailed-routing DRC violations (metrics of the route step, checked against the entries of `5_route_drc.rpt`), antenna net and pin violations after routing, and max slew, capacitance and fanout violations in the final report |
| worst_slack_ns | the lowest of setup and hold slack at the slow and fast corners, after extraction, with the 5% derate |
| power_mw | total power of the engine at the slow corner (1.08 V, 125 C) with its clock gates' enables held high, as through a trim |
| idle_power_mw | the same with the enables held low, as between trims while the stage converts |

Each corner's setup and hold slack, the die size, the separate counts and the run time are
printed as plain lines above the figures. The final report step of the flow writes the
per-corner figures into `reports/.../6_corners.rpt` (`flow/final.tcl`).

The power figures assume that every data input makes 0.2 transitions per clock cycle and that
the clock runs at 10 MHz, and the timer carries these activities through the logic. `flow/final.tcl`
finds the engine's clock gates (`sg13g2_lgcp_1`) and sets their enables to a constant 1 for
power_mw, which clocks every gated register every cycle and so bounds a trim from above (a trim
really opens one sub-cell's gates a conversion), and to a constant 0 for idle_power_mw.

## Constraints

| item | value | reason |
|---|---|---|
| clock | clk, 100 ns | one conversion per cycle at 10 MS/s |
| uncertainty | 0.5 ns setup, 0.1 ns hold | jitter and margin |
| derate | 0.95 early, 1.05 late, cells and nets | on-chip variation, as the specification asks |
| input delay | 20 ns max, 1 ns min | codes and backend words come from registers on the same clock |
| output delay | 20 ns max, 0 ns min | the coefficients go to the correction logic on the same clock |
| driving cell | sg13g2_buf_4 on every input | a typical register output and buffer |
| load | 10 fF on every output | a few gate inputs and a short wire |
| max fanout | 8 | the Liberty's limit, also for the clock tree |
| max transition | 1.5 ns | well inside the Liberty's 2.5 ns |

rst_n is timed as a data input, so its recovery and removal checks stay in.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys's built-in `read_slang` |
| CORNERS | slow fast | the flow repairs both corners in one session (slow 1.08 V, 125 C and fast 1.32 V, -40 C Liberty of the platform) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.2 ns, 0.1 ns | repair with margin, because extraction after routing moves the slack |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 30%, 1 | a square die, with room for the hold buffers and for routing |
| PLACE_DENSITY, CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 0.40, 2, 1 | spreads and pads the cells, so that Metal2 has room for pin access (notes, Flow: run time of the trim engine) |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 60 um, 100 um | the Liberty's fanout limit of 8 binds the tree's leaves and its root |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | timing repair after the tree runs with the constraints read again (`::clock_tree_built` set), then detailed placement |
| MAKE_TRACKS | `flow/make_tracks.tcl` | Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y, on the cells' own grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 in place of the platform's 0.05 |
| FILL_CELLS | fill_8 to fill_1 | no decap cells; the fillers go in after detailed routing and the stock antenna repair after it, as in the stock flow (notes, Flow: antenna diodes into filled rows) |
| POST_GLOBAL_ROUTE_TCL | `flow/post_grt.tcl` | antenna diodes with a margin of 30% right after global routing, then a fanout repair of the nets they load, so that the repair after routing has few nets left |
| VERILOG_DEFINES | `-D OPENROAD_CLKGATE` | the engine's two clock gates become the kit's latch clock gate `sg13g2_lgcp_1` through the platform's `OPENROAD_CLKGATE` |

A few of these need a word. The platform's tracks miss the cells' grid (sites of 0.48 um, rows
of 3.78 um, pins on the 0.48 um columns), so ours follow it. The constraints are read again after clock tree synthesis because the path to
the constraints (`SDC_FILE`) is no longer set at that point, so the configuration passes it as
`TRIM_SDC_FILE`. Filler cells go in after detailed routing, as in the stock flow: placed before
it (the first three runs), they left the antenna repair after routing no free site.

The platform's core margin of 17.5 um is kept, because its power ring does not fit in less.

## Results

Every run below is `flow/run.sh` on the engine of its day, each recorded (notes, Flow: antenna
diodes into filled rows, Flow: run time of the trim engine, Trim engine: power). All of them met
timing and routed clean in the detailed router; what differed is what the antenna repairs left.

| run | engine and settings | cores, time | route DRC | antenna nets, pins | fanout | worst slack |
|---|---|---|---|---|---|---|
| 1, sign-off bench, 2026-12-20 | no gates; 35%, density 0.55, fillers before routing, diodes at global routing and after detailed routing | 2, stopped after 69 minutes | 0 | (not reached) | (not reached) | (not reached) |
| 2, 2026-12-21 | no gates; 30%, density 0.40, padding 2/1, diodes with a 30% margin before the fill | 4, 24.0 minutes | 0 | 1, 1 | 1 (13 of 8) | 0.088 ns |
| 3, CI run of 458fd27 | as 2, the margin repair after global routing followed by a fanout repair | 4, 27.3 minutes | 0 | 3, 3 | 0 | 0.088 ns |
| 4, 2026-12-21 | as 3, but the stock order: fillers after routing and the stock repair after it | 6, 24.2 minutes | 0 | 0, 0 | 0 | 0.088 ns |
| 5 | two clock gates; as 4 | 8, 23.9 minutes | 0 | 0, 0 | 2 (9 of 8) | 0.088 ns |
| 6 | two gates; as 4, the fanout repair at global routing held to 7 | 4, 31.1 minutes | 0 | 0, 0 | 1 | 0.030 ns |
| 7 | 92 gates on the free-running clock; as 6 | 6, 24.0 minutes | 0 | 0, 0 | 0 | 0.085 ns |
| 8 | 92 gates behind the run gate; as 6 | 8, 18.6 minutes | 0 | 0, 0 | 2 (13 and 11 of 8) | 0.075 ns |
| 9 | as 8, a 50% margin at global routing | 4, 31.2 minutes | 0 | 0, 0 | 2 (the same as 8) | 0.075 ns |
| 10 | as 8, wires held to 250 um by the fanout repair at global routing | 4, 35.6 minutes | 0 | 0, 0 | 1 | 0.069 ns |
| 11 | as 8, the repair after routing by jumpers first, then diodes | 8, 24.1 minutes | 0 | 0, 0 | 2 (the same as 8) | 0.075 ns |
| 12 | run 7's engine and settings again | 8, 20.9 minutes | 0 | 0, 0 | 0 | 0.085 ns |

The fourth run, the stock order of fillers and antenna repair, closed the antennas. After it
only fanout was left, in every run but the seventh: the diodes that the stock repair after
routing puts on a net are loads, and on the engine's write bus, which reaches all 26 sub-cells,
it put up to six on one net, beyond any margin that the fanout repair at global routing can
leave. Run 9 gave run 8's figures to the last digit on half the cores: the margin repair found
nothing to mend at either margin, and the flow gave the same result on four and eight cores.
The repair by jumpers in run 11 found the six nets but placed no jumper after routing, so the
diodes came as before. Run 7 is the one that ended clean, with the store's gates on the
free-running clock, and its engine and settings stand; run 12 repeated them on eight cores to
the last digit. Its figures per corner:

| figure | slow (1.08 V) | fast (1.32 V) |
|---|---|---|
| setup slack | 58.40 ns | 71.25 ns |
| hold slack | 0.102 ns | 0.085 ns |
| power through a trim (power_mw at slow) | 2.15 mW | 3.24 mW |
| power between trims (idle_power_mw at slow) | 0.334 mW | 0.499 mW |

The die is 837 um square, and synthesis gives 1,695 registers and 92 clock gates. Through a
trim the engine draws seven times the 0.3 mW that the budget gives it; between trims the
0.334 mW is what the 92 gate latches on the free-running clock, the pin watch and the inputs'
switching cost (notes, Trim engine: power). The open list holds the trim figure.

The figures of the CI run are in the overview's results table.
