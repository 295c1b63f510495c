# The logic: synthesis, timing and the stock flow

What `make synth` and `make flow` (the bench `flow`) give for the logic of rtl/, with the runs that gave it. The
README's results table holds the flow's rows from the release's run; this page keeps the logic's tables and the
flow's figures stage by stage.

## Cells and timing

`make synth` (synth/run.py) synthesises rtl/ for eight DQs with Yosys (read_slang, the stock flow's ABC script for
speed) onto the kit's RVT cells from the slow Liberty (the flow's WC_NLDM_LIB_FILES, its DONT_USE_CELLS left out)
and times the mapped netlist with OpenSTA at the slow (SS) and the fast (FF) Liberty, with synth/ipam_logic.sdc
(the 875 MHz word clock, the two 1.75 GHz clocks of each DQ's 16:8 and 8:16 stages, the ports' budgets, a 5 %
derate early and late) and no wires. The tables are from `make synth` of the work tree that holds the offset trim's
line hold, run-in and restore (rtl/dq_offs_trim.sv, rtl/dq_core.sv; 2026-12-24: yosys 135 s, OpenSTA 11 s a corner,
on one core); in brackets where they differ, `make synth` of the logic before them (eca0140):

| module (cells per instance, its hierarchy included) | cells | instances | all |
|---|---|---|---|
| dq_lane (one DQ's logic, the unit that the flow hardens: dq_core and the two hand-over stages) | 9,106 (8,962) | 8 | 72,848 (71,696) |
| of it: dq_core (a DQ's word-clock logic: PRBS, checkers, reference, DAC, trim and delay registers, counters, the read register, and below) | 6,661 (6,524) | 8 | 53,288 (52,192) |
| of dq_core: dq_offs_trim (the slicers' offset trim: four SAR engines, one a phase), dq_word_align, dq_dly_sweep | 1,676 (1,631), 800, 714 | 8, 8, 8 | 25,520 (25,160) |
| of dq_core: prbs7_selfsync (two a DQ), prbs7_run (four), prbs7_gen | 89, 44, 83 | 16, 32, 8 | 3,496 |
| of it: dq_rx_des8to16 (the 8:16 stage, its hand-over FIFO and the write's staging register) | 1,564 | 8 | 12,512 |
| of it: dq_tx_ser16to8 (the 16:8 stage and its hand-over FIFO) | 881 | 8 | 7,048 |
| thr_adapt (threshold adaptation, shared) | 4,796 | 1 | 4,796 |
| zq_cal (the three-point ZQ loop) | 1,713 (1,698) | 1 | 1,713 (1,698) |
| ipam_seq (the sequencer) | 800 | 1 | 800 |
| sync2, rst_sync | 14, 7 | 33, 1 | 469 |
| the whole logic | | | 82,077 (80,547) |

| Liberty | word clock clk: setup / hold | tx_ck1g75 (8 clocks) | rx_ck1g75 (8 clocks) | resets: recovery / removal |
|---|---|---|---|---|
| slow (SS) | +79.4 / +68.6 ps (+61.4 / +68.6) | +170.8 / +63.1 ps | +194.6 / +62.9 ps | -1914.3 / +175.7 ps (unbuffered) |
| fast (FF) | +539.0 / +31.6 ps (+544.9 / +31.6) | +383.2 / +28.8 ps | +394.9 / +26.4 ps | -266.1 / +83.0 ps (unbuffered) |

The slowest setup paths at the slow corner are within a DQ's word-clock logic (79.4 ps of slack). The synchronised
word-clock reset reaches every flop of the word domain through one net that synthesis does not buffer: its
recovery check is printed apart (the flow builds it as a buffered tree, as it does the clocks, and times it with
the rest below). The aim of about 1,500 cells a DQ and 15,000 in all is not reached: a DQ is about 9,000 cells,
most of it flops (the FIFOs' 4 x 48 and 4 x 32 bits and the 8:16 stage's staging register, the 84 DAC code bits and
their 84 saved while the trim runs, the 72 trim code bits and the trim engines' counters,
the aligner's words, the counters, the read register), each with its asynchronous reset. Against the logic of
0c21c77 (57,630 cells, dq_core 3,748, dq_rx_des8to16 1,451), three changes came from the flow below, each a path
that a wire across the die or the block broke (docs/failures/flow-rx-fifo-write-path.md,
docs/failures/flow-paths-across-the-die.md): the 8:16 stage's FIFO write is registered, the register read is two
registered stages (rdata is the register at the addr of two cycles before, docs/registers.md), and each DQ's
reference bits leave it from flops. The slicers' offset trim (dq_offs_trim, the trim registers and the DAC codes
saved while it runs) took a DQ from 6,500 cells (63f6916's logic, 60,858 in all) to 8,962; its line hold, run-in and
restore and ctle_cal's own output flop (docs/failures/rx_slice-ctle-cal-tied-low.md) to 9,106: each DQ's synthesis maps its own copy of dq_core,
and the eight copies grew by 51 to 129 cells (dq_core's own logic) and by 42 to 76 (dq_offs_trim). The logic's earlier history: docs/failures/logic-cells-and-timing.md.

## The logic through the stock flow

`make flow`, or the bench `flow` (flow/run.py), takes rtl/ through the kit's stock OpenROAD flow for asap7
($FLOW_HOME): synthesis at CORNER = WC, timing and repair at CORNERS = slow fast (WC_NLDM_LIB_FILES and
BC_NLDM_LIB_FILES), the 5 % derate of the constraints, floorplan, placement, clock tree, global and detailed
routing. One DQ's logic (rtl/dq_lane.sv; flow/dq_lane/config.mk, flow/dq_lane.sdc) is hardened once and placed
eight times as a macro under the top (flow/config.mk, synth/ipam_logic.sdc, the flow's BLOCKS): the router sees
the DQ's cells once. The die comes from the block's size and the top's synthesised area (two rows of four DQs, the
top's cells in the band between them). After each stage the flow's own figures are judged as flow/run.py's JUDGED
says (setup after the floorplan's repair, after routing and at the end; hold and the router's violations after
routing and at the end; placement and the clock tree are printed, not judged): the first stage that fails stops
the flow there. The routed logic is then timed one corner loaded at a time (flow/sta.tcl:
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

In CI's run of 3daed09 on 8 cores (a clean clone, 2026-12-23, the flow beside the other benches), the bench flow
printed **setup slack +20.7 ps, hold slack +24.1 ps, 0 violations** (rows flow_setup_slack, flow_hold_slack,
flow_violations: met) <- +33.2 / +25.9 ps in CI's run of 05e2c5b: block slow / fast setup +59.9 / +314.1, hold
+32.3 / +24.1 ps; top setup +20.7 / +187.2 ps, hold +38.0 / +28.9 ps (flow/sta.tcl on the extracted parasitics,
one corner at a time). Routed cells (fillers, taps and decaps left out): the block 10,127 <- 7,154 (u_core 6,917,
u_rx 1,577, u_tx 932, the block's own level 701: the flow's buffers and clock tree), the top 12,035 <- 10,869
(u_thr 5,692, u_zq 1,973, u_seq 826, u_rs 8, its own level 3,536 with the eight macros: its ports unbuffered), the
whole logic 93,043 <- 68,093: the slicers' offset trim (dq_offs_trim, the trim registers and the DAC codes saved
while it runs) and its 73 more ports a DQ. The block is 57.4 um square <- 49.3, the die 277.8 x 175.3 um <- 245.2 x
159.1. The flow took **2637 s (43.9 minutes) of wall and 173.5 CPU minutes** there <- 1894 s (31.6
minutes) and 133.8 CPU minutes in CI's run of 05e2c5b: the long pole of CI's 2787 s. Its own figures, stage by
stage:

| level | floorplan (clocks, no wires) | placement | clock tree | routing (the detailed router's violations after its passes) | end |
|---|---|---|---|---|---|
| block (dq_lane, 57.4 x 57.4 um) | setup +121.9 ps | +68.3 / hold +29.4 | +62.3 / +20.9 | +36.6 / +25.2, 0 violations (1,342, 175, 79, 1, 1) | +59.9 / +24.4 |
| top (ipam_logic, 277.8 x 175.3 um, eight macros) | +65.1 | -106.2 (not judged) / +32.5 | -18.3 (not judged) / +10.1 | +23.8 / +24.0, 0 violations (5,041, 1,211, 873, 21) | +20.7 / +28.2 |

(worst over the slow and the fast corner, 5 % derate; each stage's slack is the flow's own metric, as judged by
flow/run.py.) In CI's run of de40dd0 (2026-12-24: the trim's line hold, run-in and restore, ctle_cal from a flop
of its own), the block ended at +43.3 / +23.8 ps with 10,104 routed cells and the top at +11.7 / +22.3 ps (its
placement -147.3, its clock tree -23.6, its routing +24.5 / +24.7 ps, 0 violations), the flow 3389 s of wall; in CI's
run of 51b011f, before ctle_cal had its own flop, the top's routing ended at -47.5 ps on the eight paths to ctle_cal
(docs/failures/rx_slice-ctle-cal-tied-low.md). The block took 15.0 minutes of wall in that run (its routing 7.1), the top 28.4 (placement
5.1, its routing 19.4 minutes) <- 10.6 and 20.5 minutes (the top's detailed router 12.1) in CI's run of 05e2c5b.
With the lanes and bench mismatch at niceness 5 (CI's run of f19deb8) the flow took 2501 s, its top's routing 21.5
minutes: no faster, and the niced benches ended after it.
Before the offset trim, the same flow alone under `taskset -c 0,1` (a clean clone of 05e2c5b, nothing else running) gave the same figure at every stage and level and the same router passes, and took **59.1 minutes of wall and 109.2 CPU-minutes** (the block 11.4, the top 47.3: its detailed router 40.5) <- about 34 + 120 before: the aim of 20 minutes on 2 cores is missed; what still costs, the top's detailed router first, is in docs/failures/ci-cpu-budget.md. The levers tried on that router since (the global router's capacities by layer, the top's layers, the band's height, a sparser supply grid in the band, the codes chosen in each DQ), each on the top alone, moved its CPU by -3 % and -7 % over all its passes (capacities by layer; the same on M2 to M6 only, for half the setup margin), -16 % (a sparser grid) and +22 % (an 18 um band) on its first pass, and none was kept: most of a full pass goes into setting up each of the die's workers (a profile of the router, in the same note), not into its search. Later, a threshold-adaptation engine in each DQ's block (the same training, cycle for cycle, and none of the DQs' decisions, references or codes across the die: a quarter less wire on a die 14 to 32 % larger) and a denser block (55 and 65 % of its core: a die 19 to 27 % smaller and a quarter more wire) left the top's first pass at 15.3 to 17.6 minutes on 2 cores against 14.8, and neither was kept (the same note).

![the routed logic](layout-logic.png)

The training's length (the logic bench's case mission_mode, eight DQs): at the registers' reset values the
threshold adaptation takes 8 x 3 x 2 x 512 = 24,576 words after the locks (28.1 us at 875 MHz; time-out 32,768),
each delay sweep 2,560 (2.9 us; time-out 4,096), ZQ about 4,230 cycles at 50 ohm (time-out 16,384), mission entry
at most 80 (time-out 256); the benches' shorter training on the model (quick registers) takes 13,816 words for ZQ,
a sweep, the adaptation, a sweep and mission entry (4,235 / 1,668 / 6,199 / 1,668 / 46; 15.8 us at 875 MHz) in
CI's runs of 0c21c77 and 2097815.
