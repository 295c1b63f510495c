# The logic: synthesis, timing and the stock flow

What `make synth` and `make flow` (the bench `flow`) give for the logic of rtl/, with the runs that gave it. The
README's results table holds the flow's rows from the release's run; this page keeps the logic's tables and the
flow's figures stage by stage.

## Cells and timing

`make synth` (synth/run.py) synthesises rtl/ for eight DQs with Yosys (read_slang, the stock flow's ABC script for
speed) onto the kit's RVT cells from the slow Liberty (the flow's WC_NLDM_LIB_FILES, its DONT_USE_CELLS left out)
and times the mapped netlist with OpenSTA at the slow (SS) and the fast (FF) Liberty, with synth/ipam_logic.sdc
(the 875 MHz word clock, the two 1.75 GHz clocks of each DQ's 16:8 and 8:16 stages, the ports' budgets, a 5 %
derate early and late) and no wires. The tables are from `make synth` of the logic as committed with the flow below (run on the work tree on
2026-12-21: yosys 201 s, OpenSTA 15 to 17 s a corner, on one core):

| module (cells per instance, its hierarchy included) | cells | instances | all |
|---|---|---|---|
| dq_lane (one DQ's logic, the unit that the flow hardens: dq_core and the two hand-over stages) | 6,500 | 8 | 52,000 |
| of it: dq_core (a DQ's word-clock logic: PRBS, checkers, reference, DAC and delay registers, counters, the read register, and below) | 4,055 | 8 | 32,440 |
| of dq_core: dq_word_align, dq_dly_sweep | 800, 720 | 8, 8 | 12,160 |
| of dq_core: prbs7_selfsync (two a DQ), prbs7_run (four), prbs7_gen | 89, 41, 80 | 16, 32, 8 | 3,376 |
| of it: dq_rx_des8to16 (the 8:16 stage, its hand-over FIFO and the write's staging register) | 1,564 | 8 | 12,512 |
| of it: dq_tx_ser16to8 (the 16:8 stage and its hand-over FIFO) | 881 | 8 | 7,048 |
| thr_adapt (threshold adaptation, shared) | 4,890 | 1 | 4,890 |
| zq_cal (the three-point ZQ loop) | 1,739 | 1 | 1,739 |
| ipam_seq (the sequencer) | 565 | 1 | 565 |
| sync2, rst_sync | 14, 7 | 33, 1 | 469 |
| the whole logic | | | 60,858 |

| Liberty | word clock clk: setup / hold | tx_ck1g75 (8 clocks) | rx_ck1g75 (8 clocks) | resets: recovery / removal |
|---|---|---|---|---|
| slow (SS) | +80.9 / +68.3 ps | +170.8 / +63.1 ps | +194.6 / +62.9 ps | -1212.1 / +175.7 ps (unbuffered) |
| fast (FF) | +540.1 / +31.5 ps | +383.2 / +28.8 ps | +394.9 / +26.4 ps | +60.0 / +83.0 ps |

The slowest setup paths at the slow corner are within a DQ's word-clock logic (80.9 ps of slack). The synchronised
word-clock reset reaches every flop of the word domain through one net that synthesis does not buffer: its
recovery check is printed apart (the flow builds it as a buffered tree, as it does the clocks, and times it with
the rest below). The aim of about 1,500 cells a DQ and 15,000 in all is not reached: a DQ is about 6,500 cells,
most of it flops (the FIFOs' 4 x 48 and 4 x 32 bits and the 8:16 stage's staging register, the 84 DAC code bits,
the aligner's words, the counters, the read register), each with its asynchronous reset. Against the logic of
0c21c77 (57,630 cells, dq_core 3,748, dq_rx_des8to16 1,451), three changes came from the flow below, each a path
that a wire across the die or the block broke (docs/failures/flow-rx-fifo-write-path.md,
docs/failures/flow-paths-across-the-die.md): the 8:16 stage's FIFO write is registered, the register read is two
registered stages (rdata is the register at the addr of two cycles before, docs/registers.md), and each DQ's
reference bits leave it from flops. The logic's earlier history: docs/failures/logic-cells-and-timing.md.

## The logic through the stock flow

`make flow`, or the bench `flow` (flow/run.py), takes rtl/ through the kit's stock OpenROAD flow for asap7
($FLOW_HOME): synthesis at CORNER = WC, timing and repair at CORNERS = slow fast (WC_NLDM_LIB_FILES and
BC_NLDM_LIB_FILES), the 5 % derate of the constraints, floorplan, placement, clock tree, global and detailed
routing. One DQ's logic (rtl/dq_lane.sv; flow/dq_lane/config.mk, flow/dq_lane.sdc) is hardened once and placed
eight times as a macro under the top (flow/config.mk, synth/ipam_logic.sdc, the flow's BLOCKS): the router sees
the DQ's cells once. The die comes from the block's size and the top's synthesised area (two rows of four DQs, the
top's cells in the band between them). After each stage the flow's own figures are judged (setup after the
floorplan's repair and from the clock tree on, hold from the clock tree on, the router's violations): the first
stage that fails stops the flow there. The routed logic is then timed one corner loaded at a time (flow/sta.tcl:
the final database, the flow's extracted parasitics, the corner's Liberty and the block's view at that corner), at
the slow and the fast corner, for the block and for the top; the rows take the worst. Each setting that trades run
time or differs from the platform's default gives its reason in the configs.

The block's ports to its analog slice lie on its lower edge and the rest on its upper (flow/run.py block_pins_tcl,
from the one list of those ports, DQ_PORTS, that the top's pins use too); the
top mirrors its upper row of macros so that every DQ's slice ports face the die's edge, and puts the top's ports of
each DQ on that edge beside its macro (flow/run.py pins_tcl), the register bus and the status on the left edge, the
ZQ block's ports and the shared driver and trim codes on the right. Every cell has a site of padding on each side
(both levels; the router's pin access, run twice, then takes 7 s instead of about 50 s on 2 cores), the block fills 40 %
of its core, the top's ports are unbuffered, and the block's ports to thr_adapt leave half of the word period outside
(flow/dq_lane.sdc: thr_adapt's choice of the DQ and its votes, across the band). What each of these moved is in
docs/failures/ci-cpu-budget.md.

In CI's run of 05e2c5b on 8 cores (a clean clone, 2026-12-22, the flow beside the other benches), the bench flow
printed **setup slack +33.2 ps, hold slack +25.9 ps, 0 violations** (rows flow_setup_slack, flow_hold_slack,
flow_violations: met; the spec check passed 25 of 25 items in 1894 s) <- +2.2 / +26.4 ps in CI's run of e07786b:
block slow / fast setup +43.6 / +306.4, hold +30.0 / +25.9 ps; top setup +33.2 / +170.4 ps, hold +35.9 / +28.1 ps
(flow/sta.tcl on the extracted parasitics, one corner at a time). Routed cells (fillers, taps and decaps left out):
the block 7,154 (u_core 4,081, u_rx 1,566, u_tx 933, the block's own level 574: the flow's buffers and clock tree),
the top 10,869 <- 12,738 (u_thr 5,448, u_zq 1,920, u_seq 640, u_rs 8, its own level 2,853 <- 4,702 with the eight
macros: its ports unbuffered), the whole logic 68,093. The flow took **1894 s (31.6 minutes) of wall and 133.8 CPU
minutes** there <- 4675 s and 369 CPU minutes in CI's run of e07786b. Its own figures, stage by stage:

| level | floorplan (clocks, no wires) | placement | clock tree | global routing | detailed routing | end |
|---|---|---|---|---|---|---|
| block (dq_lane, 49.3 x 49.3 um) | setup +114.3 ps | +36.1 / hold +29.3 | +49.0 / +22.2 | +20.2 / +20.0 | 0 violations (1,567, 117, 122, 2 after its first passes) | +43.6 / +26.9 |
| top (ipam_logic, 245.2 x 159.1 um, eight macros) | +89.9 | -1.3 (not judged) / +32.5 | +25.7 / +12.7 | +33.4 / +29.6 | 0 violations (4,827, 1,156, 848, 25 after its first passes) | +33.2 / +29.4 |

(worst over the slow and the fast corner, 5 % derate; each stage's slack is the flow's own metric, as judged by
flow/run.py.) The block took 10.6 minutes of wall in that run (its detailed router 4.6), the top 20.5 (placement 4.6,
its detailed router 12.1 minutes and 86 CPU minutes, 13.6 GB at its peak). The same flow alone under `taskset -c 0,1` (the same clean clone, nothing else running) gave the same figure at every stage and level and the same router passes, and took **59.1 minutes of wall and 109.2 CPU-minutes** (the block 11.4, the top 47.3: its detailed router 40.5) <- about 34 + 120 before: the aim of 20 minutes on 2 cores is missed; what still costs, the top's detailed router first, is in docs/failures/ci-cpu-budget.md. The levers tried on that router since (the global router's capacities by layer, the top's layers, the band's height, a sparser supply grid in the band, the codes chosen in each DQ), each on the top alone, moved its CPU by -3 % and -7 % over all its passes (capacities by layer; the same on M2 to M6 only, for half the setup margin), -16 % (a sparser grid) and +22 % (an 18 um band) on its first pass, and none was kept: most of a full pass goes into setting up each of the die's workers (a profile of the router, in the same note), not into its search. Later, a threshold-adaptation engine in each DQ's block (the same training, cycle for cycle, and none of the DQs' decisions, references or codes across the die: a quarter less wire on a die 14 to 32 % larger) and a denser block (55 and 65 % of its core: a die 19 to 27 % smaller and a quarter more wire) left the top's first pass at 15.3 to 17.6 minutes on 2 cores against 14.8, and neither was kept (the same note).

![the routed logic](layout-logic.png)

The training's length (the logic bench's case mission_mode, eight DQs): at the registers' reset values the
threshold adaptation takes 8 x 3 x 2 x 512 = 24,576 words after the locks (28.1 us at 875 MHz; time-out 32,768),
each delay sweep 2,560 (2.9 us; time-out 4,096), ZQ about 4,230 cycles at 50 ohm (time-out 16,384), mission entry
at most 80 (time-out 256); the benches' shorter training on the model (quick registers) takes 13,816 words for ZQ,
a sweep, the adaptation, a sweep and mission entry (4,235 / 1,668 / 6,199 / 1,668 / 46; 15.8 us at 875 MHz) in
CI's runs of 0c21c77 and 2097815.
