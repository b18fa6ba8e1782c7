# Logic flow

The control logic goes through the kit's stock OpenROAD flow scripts (ORFS, under `$FLOW_HOME`) on
ihp-sg13g2 by one script. `flow/flow.sh WORK_DIR` runs ORFS's `make finish` with flow/config.mk as
the design configuration, its WORK_HOME in WORK_DIR and one thread (NUM_CORES = 1), and writes the
flow's wall and CPU seconds to WORK_DIR/flow_time.txt. Results, logs and reports stay under WORK_DIR;
nothing of ORFS is copied into the repository. `make flow` runs it from scratch into build/flow and
then `flow/report.py build/flow`. The signoff bench `flow` (flow/bench.py) does the same in its run
folder, and its rows flow_route, flow_setup and flow_hold are judged at tt only, since the flow
times its own slow and fast corners.

flow/report.py times the routed layout again in OpenROAD, one session a corner with that corner's
Liberty alone (sg13g2_stdcell_slow_1p08V_125C or sg13g2_stdcell_fast_1p32V_m40C), the flow's final
ODB and SPEF, and flow/ctrl.sdc with its 5 % derate and propagated clocks. It prints the worst setup
and hold slack over the two corners, the violations the detailed router left (its log's last count,
which must agree with its DRC report), the cells of the netlist (fill cells apart; the kit has no tap
cells), their area and the flow's CPU seconds. A missing file, corner or report line, a garbled
line, or a driver without parasitics other than the clock tree's dummy loads makes it fail.

## Configuration

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and Yosys has read_slang built in |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast | the flow repairs against both corners, not the typical library alone |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | a free site either side of each cell eases pin access on Metal2; detailed routing fell from 28-34 to 6-16 minutes |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired on the built tree with the constraints read again (`::clock_tree_built` set), so port budgets see the tree's latency; ORFS unsets SDC_FILE by then, so the path comes in CTRL_SDC |
| HOLD_SLACK_MARGIN | 0.05 ns | |
| MAKE_TRACKS | flow/tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' grid; the LEF's own pitches on TopMetal1 and TopMetal2 |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

## Constraints

flow/ctrl.sdc names ports and leaf cells only, since the layout is read flat. Crossing bounds name
their endpoints, because synthesis merges equal registers: div_gray[0] of the lock detector is the
same flop as div_count[1].

| clock | period | reason |
|---|---|---|
| ref_clk | 8 ns | 125 MHz reference |
| div_clk | 7.5 ns | divide by 14 at 1.845 GHz is 7.59 ns |
| pclk | 20 ns | the logic bench drives APB at 20 ns |

Every clock has 0.1 ns of setup and 0.05 ns of hold uncertainty, and every delay a derate of 0.95
early and 1.05 late. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF, the code pins 30 fF.

| paths | constraint | reason |
|---|---|---|
| APB inputs, prdata, pready, pslverr | 10 ns in, 5 ns out, on pclk | the bench drives on the falling edge; 5 ns is left for the combinational read |
| bias_en, vco_en, pre, band, icp, fcnt_en, fcnt_clr, locked, lol | 2 ns out on ref_clk | levels held for many cycles |
| code, pfd_en | 0 ns out on ref_clk, propagated launch | launched on the falling edge, they must settle at the DTC and PFD within 4 ns, clock tree included |
| mod | 1 ns out on div_clk | the mmd reads mod at the ck2 edge that raises div, about 0.3 ns before div reaches the logic |
| late | 2.5 ns max, 0.3 ns min in on ref_clk | the loop bench reads 1.58 ns or more from late's last change to the capturing falling edge at ss |
| fcnt_q | 8 ns in, multicycle 8 (hold 7) | the counter is read 8 reference cycles after its gate closes |
| rst_n, presetn to the reset synchronisers | 8 ns, datapath only, no hold | asynchronous assertion; release goes through reset_sync |
| handshake requests, acknowledges and words, sync first stages | the faster clock's period (7.5 or 8 ns), datapath only, no hold | synchronisers: each first stage sees a settled bit within a cycle; a held word is stable for two receiving cycles before it is taken |
| div_gray to gray_meta | 2.5 ns, datapath only, no hold | the Gray count's skew bound, well under a div period, so a sample is one count or the next |
| code_div to code | 1.9 ns with both trees | in lock div rises the DTC delay after ref, so the falling edge leaves 4 ns less that delay, about 1.9 ns at ss; the next div edge is a period away, so no hold check |
| div reset to the code register | 7.5 ns, datapath only | the code register resets to the value its input holds until div runs |
| late_ref to the div registers | 4 ns with both trees, no hold | late is used on the next div edge, 4 ns and the DTC delay after the falling edge; LMS runs only while locked |

No clock groups or blanket false paths are set.

## Changes to the logic for timing

The first runs missed setup at the slow corner in three places. Each was restructured without
changing what the logic does: the logic bench (`signoff sim signoff/rudnel.toml logic`) passes all
19 cases with logic.failures = 0, and tests/test_loop_accum.py passes, together with a run by hand of
accum.sv with READ_AT_EDGE = 0 against the Python model over 300 edges.

| module | miss | change |
|---|---|---|
| lockdet.sv | -0.84 ns: Gray decode, difference and compare in the half cycle after the falling edge | the second Gray stage is clocked on the rising edge, which leaves those a whole cycle |
| accum.sv | -0.29 ns: residue to code through the 15 x 17 multiply in one div cycle | the multiply runs over the two divisions before its edge: each edge registers the partial products of the gain and the residue the next code uses (lead, a register kept equal to residue + frac_q) |
| lms.sv | -0.04 ns: late_ref to the gain and range count in 4 ns | the next gain and range count are formed for both values of late, which only selects between them |

tests/faults/lms_late_lag.patch was rewritten for the new lms.sv. Applied to a copy, it makes the
logic bench's lms_high, lms_low and dtc_range cases fail 5 checks (g runs to 128 or 0 codes).

## Results

From `signoff sim signoff/rudnel.toml flow --corner tt --out build/work/flow_mended` on 2026-12-26,
after lms.sv's sign was turned to the BBPD's sense, which ran the flow from scratch in its run
folder and met flow_route, flow_setup and flow_hold. Figures of the routed layout:

| figure | slow | fast | reported |
|---|---|---|---|
| setup slack (ns) | 0.4341 | 1.5524 | 0.4341 |
| hold slack (ns) | 0.2219 | 0.0636 | 0.0636 |
| violations after detailed routing | | | 0 |
| cells (without 31703 fill cells, no antenna diodes) | | | 5831 |
| cell area (um²) | | | 88733, 44 % of a 200183 um² core |
| flow CPU (s) | | | 634 (wall 766) |

At the slow corner the worst setup path is now the accumulator's product (lead to low, 0.43 ns),
then the sequencer's timer (0.83 ns); the Gray count has 1.89 ns left of its 2.5 ns bound. The
worst hold paths are synchroniser second stages at the fast corner. The run of the earlier lms.sv
(2026-12-24, build/work/flowbench) gave 0.6977 ns of setup slack, its worst path the sequencer's
timer, with the code pins settling 1.46 ns after the falling edge (2.44 ns of slack against 4 ns),
code_div to code 1.32 ns left of its 1.9 ns and late to its capture flop 1.74 ns; those three were
not read again from this run. The runs that led here, in order: the first RTL 0.84 ns short in 35
minutes; the lock detector changed, 0.08 ns without cell padding in 41 minutes; the first
accumulator change with padding, 0.04 ns short in 22 minutes; the LMS change, 0.41 ns in 16
minutes; the multiply over two divisions, 0.70 ns in 9.5 minutes, then the same with the upper
tracks from the LEF.

The timing uses the flow's own SPEF, one extraction from the platform's rules, at both corners;
no corner-specific extraction was run.

## Power

The loop bench's power row adds the logic's power from its synthesised netlist, as the row's text
says. `python3 flow/synthesis_power.py RUN_DIR` runs the flow's own synthesis in RUN_DIR/synthesis
(`flow/flow.sh RUN_DIR/synthesis synth`, flow/config.mk unchanged, so the netlist is the one the
flow goes on to place and route), then estimates that netlist's power at the typical Liberty
(sg13g2_stdcell_typ_1p20V_25C), and prints logic_mw. benches/loop_cycles.py's logic_power() runs it
in the loop bench's run folder at tt. The loop bench and the flow bench share no results: each
synthesises the logic itself. The synthesis takes about 18 s of CPU, where a second route beside the
loop bench took 585 s.

`python3 flow/power.py FLOW_WORK_DIR RUN_DIR` does the same on a routed flow's netlist and SPEF. Both
read the activity from the logic bench: model/logic_tb.sv, built as benches/logic.py builds it with
Verilator's tracing, runs its lms_high case with `+dump=FILE`, which dumps the logic from 10 us after
lock to the end of the case (15 us, locked, LMS trimming). The dump is cut to the logic's own
signals, each named by its flattened path as the netlist names its nets, and the clocks take their
dumped periods (div runs at 8 ns in lock, not at the SDC's 7.5 ns). Nets that keep their RTL names
(registers, ports, some combinational nets) are annotated from the dump; OpenSTA propagates the
rest. Its transition density adds up through the multiplier's XOR trees to 70 or more transitions a
reference cycle where the dump shows well under one, so a propagated density above one transition a
reference cycle is cut to that. flow/power.tcl reads either netlist; the synthesised one is linked
in OpenROAD with the platform's LEFs and has no parasitics.

Runs of 2026-12-24 on the same sources (both netlists from the same synthesis, byte for byte):

| figure (mW) | synthesised | routed |
|---|---|---|
| sequential cells | 4.404 | 4.345 |
| combinational cells | 2.240 | 2.598 |
| clock tree | 0.010 | 3.840 |
| internal | 5.442 | 7.918 |
| switching | 1.210 | 2.864 |
| leakage | 0.001 | 0.001 |
| logic_mw | 6.653 | 10.78 |
| cells | 5587 (80717 um²) | 5809 (88588 um²) |
| pins annotated from the dump, outputs cut | 682, 1147 | 682, 1119 |
| CPU (s) | 85.7: synthesis 18.4, the rest the logic bench and OpenSTA | 658: the flow 585, flow/power.py 73 |

The synthesised figure comes from `python3 flow/synthesis_power.py build/work/synthesis_power`,
the routed one from `python3 flow/power.py build/work/flowbench/spec/flow/tt/flow build/work/routed_power`
on the flow bench's run above.

The synthesised netlist reads 4.13 mW, 38 %, below the routed one. Almost all of it, 3.83 mW, is the
clock tree: the synthesised netlist has none, and its clock nets are driven by the ports, whose
switching OpenSTA does not count, so the flops' clock pins are charged for free. The combinational
cells read 0.36 mW more when routed, from the wire capacitance and the buffers and resizing of the
flow's timing repair (222 cells more), and the flops 0.06 mW less. The row's figure is therefore
about 4 mW below the routed logic's; with the transistor deck's supplies at 6.41 mW
(loop.supply_mw in doc/datasheet.md) the power row stays well inside its 32 mW with either figure.

Both are estimates: glitches are not counted, and the combinational activity is propagated.
