# ipamdqslice

ipamdqslice is the write-direction DQ slice of a memory controller's DRAM interface: one pin at 14 GBd PAM4
(28 Gb/s), GDDR-style, on the ASAP7 predictive kit at 0.7 V. Its transmitter is an impedance-matched
single-ended PAM4 voltage-mode driver (three 150 ohm pull-up branches, pull-downs of 75 and 150 ohm, each of
5-bit binary segments) after a quarter-rate serialiser with the thermometer encoder ahead of the 4:1, calibrated
by a three-point ZQ loop against an external 50 ohm resistor, after the technique of *A Design of Multi-Level
Single-Ended Transmitters for Memory Interfaces* (Sections 3.1 to 3.3). Its receiver is a plain PAM4 receiver: a
transistor termination with trim legs, a one-stage pseudo-differential CTLE, a three-threshold 7-bit reference DAC a
phase, twelve StrongARM slicers and a 1:2 retiming demultiplexer, clocked by a forwarded 7 GHz clock through a
clock receiver, a 6-bit switched-load delay and a divide-by-two quadrature generator. The logic (rtl/,
SystemVerilog, eight DQs) serialises and deserialises the words, generates and checks PRBS7, and trains the
slice: ZQ calibration, threshold adaptation and a delay sweep, with a sequencer, time-outs and a register block.
It is a pre-layout design on predictive models: every analog block is a hand-written SPICE subcircuit in cells/.

## Block diagram

```
 logic (rtl/): 16:8 @ 1.75 GHz, PRBS7, registers, sequencer, ZQ loop, threshold adaptation, delay sweep
   | 16 b @ 1.75 GHz                                                       drv_code, term_trim, dac, dly_code
 TX  tx_ser2to1 --8 b @ 3.5 GHz--> 4 x tx_therm_enc --20 b--> 5 x tx_ser4to1 --14 GS/s--> tx_driver --> pad
         ^ tx_clkbuf <-- quadrature 3.5 GHz (bench)                                         | 200 fF
                                                      channel: 50 ohm RLGC, the trace 6 dB at 7 GHz, pads on top
 ZQ  tx_driver (replica) + rx_term (replica) --> ZQ pad --> 50 ohm to ground; zq_comparator (VDDQ/6, /3, /2)
 RX  pad --> rx_term --> rx_ctle --> 12 x rx_slicer (3 a phase) --> rx_demux1to2 --> 24 b @ 1.75 GHz --> logic
     200 fF  (trim)  ^ vref = vdd/4   ^ 4 x rx_refdac (one a phase)
 CK  7 GHz forwarded clock (bench), complementary pair of the same trace
        --> clk_rx --> clk_delay (6 b) --> clk_div2quad --> ck0 ck90 ck180 ck270 @ 3.5 GHz
```

The ports, the timing of every hand-over and the reset ports are in docs/interfaces.md, the blocks and their
ports in the specification's blocks page, the logic's registers in docs/registers.md, and how training finds
every code in docs/training.md.

## Results

Every figure names its source: **transistors** (a schematic simulation of the hand-written blocks on the ASAP7
models, with junction areas and perimeters on every transistor and estimated wire loads; no layout exists yet),
the **model** (model/: the multiple-edge-response method: the edge responses of the twelve transitions between
the four levels and the serialiser slots' shifts, simulated on transistors in the same bench run, peak distortion
by a search over the symbol sequence and a statistical eye by a four-state recursion; its rates and widths at
1e-12 are estimates that assume 0.6 ps rms random jitter on each of two paths, the delay line's jitter from .noise
and 1 mV rms input noise) or the **logic** (rtl/ in Icarus). Every code was found by the logic trained on the
model of that corner (docs/training.md); none is picked by hand. Unless a row says otherwise the run is the
sign-off run of `.ci/run` on a clean clone of 2026-12-22 of commit 05e2c5b on this machine's 8 cores (CI's run on 8
cores below), in which bench lane prints, once a corner, the driver's figures at the ZQ codes, the model's and the
transistor lane's. Where a figure moved by more than 5 % against CI's run of 2097815 (the README's table before this
one), the old one follows an arrow (`<-`). Against that run the logic changed (e07786b: the 8:16 stage's write
registered, the register read in two registered stages, a DQ's reference bits and thr_adapt's codes from flops), and
the training at ss and ff found codes one step apart: the second register stage makes the bench's register read a
word clock longer, which moves the start of the training's steps on the model by 7 words, and with it the PRBS
symbols and the noise that each step counts; the same logic with the old read gives the old codes, and a cycle
inside the logic moves no code (docs/failures/training-codes-moved-bench-start.md). The driver's codes and figures
are the same at every corner.

Codes that the logic found (bench `lane` of that run, the same run whose driver and transistor lane the rows judge):

| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | DAC low / mid / high (7 bits) | delay code |
|---|---|---|---|---|
| tt_0p70V_25C | 18 19 18 20 23 | 9 | 35 / 61 / 87 at every phase | 18 |
| ss_0p665V_100C | 26 24 26 27 24 | 13 | 35 / 62 / 88 (phase 2 mid 61; phase 3 mid 61, high 87) | 35 |
| ff_0p735V_0C | 13 13 15 16 16 | 3 | 39 / 63 / 87 (phase 1 low 38; phases 2, 3 high 86; phase 3 low 40) | 35 |

| figure | value | limit | source | corner | run |
|---|---|---|---|---|---|
| Zout min / max after ZQ calibration | 46.2 / 50.7 ohm (tt 47.2 / 50.5, ff 49.1 / 52.6) | 44 to 56 (stretch at tt, ff) | transistors | ss_0p665V_100C | CI, lane |
| the ZQ resistor that the termination's trim covers: the trim that the logic's loop finds on the corner's ZQ model for 45 / 55 ohm, and the codes left beyond them (of 0..31) | 18 / 11, 13 above and 11 below (tt 12 / 6, 19 and 6; ff 7 / 3, 24 and 3); rx_term 82.5 to 32.4 ohm over the trim at VDDQ/3 (tt 69.5 to 27.3, ff 58.5 to 22.9) | 45 to 55 ohm with a code to spare | model of the ZQ path from transistors, the logic's loop (model/zq.py logic_loop) | ss_0p665V_100C | CI, lane |
| Zout min-max with the ss codes frozen: vdd -5 % / +5 % / 0 C | 46.6-52.8 / 45.7-49.7 / 43.4-49.2 ohm (at ff frozen at 100 C: 52.6-56.04) | (printed, no row) | transistors | ss codes | CI, lane |
| Zout min / max under the ZQ comparator's mismatch (20 seeds, the logic's ZQ loop, Zout on transistors) | 43.9 / 55.0 ohm (seed 16 the lowest, under 44; 17 distinct code sets; comparator offset 5.1 mV sigma, worst 18.5 mV) | (printed, no row yet) | transistors (offsets, Zout), logic on the model (codes) | ss_0p665V_100C | CI, mismatch |
| far-end RLM (through the channel into rx_term) | 0.987 (tt 0.982, ff 0.980) | >= 0.92 (stretch 0.97) | transistors | ss_0p665V_100C | CI, lane |
| worst sub-eye width at 1e-12, slicer by slicer (each at its trained threshold around its trained instant; the worst of twelve) | **0.161 UI** (phase 2 high at code 88, margins 2.6 / 8.9 ps); tt 0.282, ff 0.356 | >= 0.15 (stretch 0.25) | model (estimate) | ss_0p665V_100C | CI, lane |
| for reference: the widest span at one fixed threshold / the contour's span (best threshold at every instant) | contour 0.203 UI (tt 0.337, ff 0.434) | (printed) | model (estimate) | ss_0p665V_100C | CI, lane; docs/bathtub.png |
| serialiser slots' edge shifts (rise and fall, spread) | 1.65 ps (tt 1.37, ff 1.17) | (printed; carried in the model) | transistors | ss_0p665V_100C | CI, lane |
| threshold error after adaptation, DAC step included, over all twelve slicers and four DACs, the CTLE's devices drawn too | 4.01 mV (seed 5, phase 0, low threshold) <- 2.73 mV (seed 2, phase 3, high: the engine before this one, twelve integrators a DQ on 256 words a level) | <= 10 mV | transistors (offsets, thresholds), logic on the model (codes) | ss_0p665V_100C | CI, mismatch: 20 seeds, 240 slicers |
| slicer offset sigma / worst; CTLE output offset sigma; DAC step | 21.7 / 62.1 mV; 2.9 mV; 3.14 mV | (printed) | transistors | ss_0p665V_100C | CI, mismatch |
| logic bench: failures / cases / unknown outputs after reset | 0 / 10 / 0 | 0 / >= 6 / 0 | logic (Icarus 13, cocotb 2.1) on the synthetic model | | CI, logic |
| symbols compared / symbol errors / bubbles / latency (timing plan's) | 257 / 0 / 0 / 15 symbols (tt 137 / 0 / 0 / 16, ff 137 / 0 / 0 / 16) | >= 127 / 0 | transistors | ss_0p665V_100C | CI, lane: PRBS7 seed 0x7F; at ss two periods in one run of 37 words (592 bits simulated), at tt and ff one period in one run of 22 words (352 bits) (lane/run_lane.py, docs/failures/lane-segments-history.md) |
| worst sub-eye height at the slicers' sampling instant (low / mid / high), left / right margin of the worst | 44.8 mV (46.8 / 44.8 / 53.1), 24.4 / 16.4 ps | >= 25 mV | transistors | ss_0p665V_100C | CI, lane |
| the same at tt and ff, over one PRBS7 period (each slicer about 34 symbols, against about 64 over two: a kinder worst; no binding row reads it) | 43.6 mV (45.7 / 43.6 / 48.8), 26.7 / 16.4 ps (over two periods in CI's run of ffa50dd 42.3); 50.0 mV (51.9 / 50.0 / 54.3) | >= 25 (stretch at these corners) | transistors | tt; ff | CI, lane; docs/eye-typical.png (tt) |
| model against the lane, sub-eye by sub-eye at the lane's own instants and symbols (the run's own pattern and start) | 16.2 % <- 13.4 / 14.4 % (ss); tt 8.0 / 5.4 %, ff 14.0 / 2.5 % | <= 20 % | model vs transistors, same codes, symbols and instants | ss_0p665V_100C | CI, lane |
| energy per bit | 0.166 pJ/bit (ss 0.148, ff 0.189; by block in docs/datasheet.md) | <= 0.7 | transistors | tt_0p70V_25C | CI, lane, over the compared symbols |
| CPU per simulated bit (start-up included) | 1.35 s (ss 1.24, ff 1.44) on 8 cores <- 3.40 s (ss 3.10, ff 3.81) in CI's run of 2097815 on 8 cores: the same deck, on a machine that ran the block stage's four parts in 272 to 273 CPU s a corner in this run against 430 to 563 in earlier runs (docs/failures/ci-cpu-budget.md) | aim <= 2 | transistors: 2 ps Gear; rusage CPU, which moves with the machine (docs/failures/ci-cpu-budget.md, docs/failures/lane-time-step.md) | tt_0p70V_25C | CI on 8 cores, lane |
| delay line range / largest step / smallest step | 125.9 / 2.45 / 1.49 ps | >= 72 / <= 4 / >= 0 ps | transistors | ss_0p665V_100C | CI, delay |
| every row with the estimated wire loads doubled | the study of 1594bf3 (docs/wire-loads.md); not rerun with the junction terms, the edge model and the 7-bit DAC | each row's | | | `make wireloads` of 1594bf3 |
| channel loss at 7 GHz: the trace alone / with the pads | 6.00 / 6.48 dB | 6 dB for the trace | model (RLGC ladder, ngspice .ac) | | channel/make_channel.py; docs/channel-loss.png |
| CTLE boost at 7 GHz (gain at 7 GHz less DC gain; the project's own row ctle_boost_7ghz, not the specification's) | 5.74 dB (tt 6.07, ff 5.51); DC gain -3.14 dB, the gain's peak at 5.91 GHz (tt -2.96 dB, 7.11 GHz) | >= 5 dB (the project's) | transistors | ss_0p665V_100C | CI, rx_ctle |
| delay line's smallest step across a carry of its binary weights (0 -> 1, 1 -> 2, 3 -> 4, 7 -> 8, 15 -> 16, 31 -> 32, 47 -> 48; the project's own row clk_delay_carry_step, not the specification's) | 1.48 ps (1 -> 2; 7 -> 8 1.59 ps, 31 -> 32 1.52 ps) | >= 0 ps (the project's) | transistors | ss_0p665V_100C | CI, clk_delay |

The energy counts the slice's own supplies, the TX clock buffer (tx_clkbuf) among them; the forwarded clock's line
driver and terminations are printed apart (energy_fwd_clock_pj_per_bit) and are not the slice's. The eye, the
training trace and the bathtub in docs/ are drawn from CI's run of 36c6afa (each names it).

![CTLE output eye at typical](docs/eye-typical.png)
![training trace](docs/training.png)

## The logic

rtl/ (SystemVerilog, eight DQs) is synthesised by `make synth` for asap7 (Yosys with read_slang, OpenSTA at the
slow and fast Liberty) and taken through the kit's stock OpenROAD flow by `make flow` (the bench `flow`: one DQ
hardened once and placed eight times under the top, both levels timed at the slow and fast corners with a 5 %
derate). The cells by module, the timing without wires and the flow's figures stage by stage are in
docs/logic.md; the flow's rows are in the results above, the routed logic's plot in docs/layout-logic.png.

## Sign-off

`signoff` is a tool that this project needs (it is installed on the machine, not part of the project): it runs
the project's benches at the typical, slow and fast corners and holds each figure to the specification's locked
limits (signoff/ipamdqslice.limits.toml, an equal copy of the locked file, included by signoff/ipamdqslice.toml).
Only a last line of `SIGNOFF PASS` is signed off. Every row that is not met and every block, bench and fault of the
specification not built yet stands in signoff/pending, which CI prints: today two parts of the first release (the
port note; the datasheet of a release). CI's run on a clean clone of commit 05e2c5b on this machine's 8 cores
(2026-12-22, started 11:29; ../shared beside it, an empty HOME, CI=true, nothing else running) gave the figures above
and ended **SIGNOFF PASS**, exit 0: lock passed; the spec check passed 25 of 25 items in 1894 s, every row at every
corner with its value; the faults check caught all five planted faults in 70 s (the logic's thermometer decode; the
ZQ comparator's crossed taps: zout_max out of range in bench lane at ss, which stops after the driver when the
logic's ZQ calibration fails; the CTLE's degeneration: its boost at 7 GHz under the project's row ctle_boost_7ghz;
the delay line's swapped weights: its carry step 7 -> 8 under the project's row clk_delay_carry_step; the block's
SDC periods in ns: flow_setup_slack after the block's floorplan).

| commit | cores | wall | CPU-minutes | verdict |
|---|---|---|---|---|
| 05e2c5b | 8 | 2020 s (33.7 minutes) | 221.3 | SIGNOFF PASS |
| d052227 | 2 (`taskset -c 0,1`) | 7325 s (122.1 minutes): over the 120 by 2.1 | 240.1 | SIGNOFF PASS |
| 026e444 | 8 | 2258 s (37.6 minutes) | 247.2 | SIGNOFF PASS |

Where it went on 8 cores (each bench's wall from its run folder's times, beside the others; the CPU that each
prints): the flow 31.6 minutes and 133.8 CPU-minutes (60 % of the run's CPU; it starts first and is the longest path:
the spec check ended with it); the lane at tt / ss / ff 16.0 / 20.4 / 16.5 minutes (the block stage's four parts
272 to 273 CPU s a corner, the transient 474 / 732 / 508 CPU s); the mismatch bench 14.0 minutes and 28.8 CPU-minutes;
the logic bench 3.6 minutes, the delay bench 3.1, clk_delay 2.8, rx_ctle 0.2 a corner; the faults 70 s. Against
CI's run of e07786b: bench blocks no longer runs (its three block stages, about 36 CPU-minutes there: bench lane
prints the driver's and the model's figures once a corner), and the flow took 133.8 CPU-minutes against 369. The
same decks cost this machine about half the CPU today that they cost in earlier runs (the block stage's four parts
272 CPU s a corner against 430 to 563): a 2-core run on a slow day (1.5 to 1.9 times, docs/failures/
ci-cpu-budget.md) would take 165 to 210 minutes. What would still have to go is in docs/failures/ci-cpu-budget.md:
first the top's detailed router (86 of the flow's CPU-minutes on 8 cores).

CI's run on a clean clone of commit d052227 under `taskset -c 0,1` (2026-12-22, started 15:31; ../shared beside it,
an empty HOME, CI=true, nothing else running; nproc, every job count and signoff's own core count 2) ended **SIGNOFF
PASS**, exit 0, in **7325 s (122.1 minutes) and 240.1 CPU-minutes**: make check 42 s, the spec check 25 of 25 items in
7113 s, the faults 5 of 5 in 151 s. Every figure and code that the benches printed, but their times, is the same as in
CI's run of 979f848 on 8 cores (which gave the figures of 05e2c5b's run above). It misses CI's 120 minutes on 2 cores by
2.1 minutes, and the flow is the whole of it: the spec check ran the flow from its start to its end (7113 s, 135.5
CPU-minutes) with one other bench beside it at a time (the lane at ss / tt / ff 20.1 / 16.2 / 20.4 minutes, the
mismatch bench 35.7, the delay bench 5.4, the logic bench 3.2, rx_ctle 0.9 for its three corners, clk_delay 1.9), all of which had ended
15 minutes before the flow did. Beside them the flow took twice its 59.1 minutes alone: the block 25.8 minutes (its
detailed router 19.2), the top 92.3 (placement 5.9, its detailed router 79.8 minutes and 98.0 CPU-minutes against
40.0 and 79.3 alone, with the same violations after every pass). So CI fits 2 cores only with a shorter flow: the
top's detailed router first (docs/failures/ci-cpu-budget.md). CI's run of 026e444 on 8 cores (a clean clone, nothing else running, started
22:02 on 2026-12-22) ended **SIGNOFF PASS**, exit 0, in 2258 s and 247.2 CPU-minutes (the spec check 25 of 25 items in
2094 s, the faults 5 of 5 in 95 s), with every figure and code that the benches printed, their times aside, the same
as in CI's run of 51b182b (and so of 05e2c5b's above): the flow 34.9 minutes and 144.2 CPU-minutes, the lane at ss /
tt / ff 22.9 / 18.4 / 19.2 minutes, the mismatch bench 16.7. A run of a78557e under `taskset -c 0,1`, whose flow
took one thread in a bench run, leaving the other CPU to the bench beside it, was stopped at 71 minutes: every figure that it reached was the same, but
on one thread the top's router's first pass took 35.7 minutes and 32.1 CPU-minutes (14.8 and 28.1 on two threads
alone), and the setting was reverted (026e444; the same note).

## Use

On a fresh machine with ngspice, Icarus, the ASAP7 kit under $PDK_ROOT, the stock OpenROAD flow under $FLOW_HOME
(with Yosys and OpenROAD) and signoff on PATH, each target sets itself
up (a Python virtual environment in .venv with numpy, scipy, matplotlib, pytest and cocotb):

- `make check`: the tests (pytest), which `.ci/run` calls.
- `make synth`: the logic's synthesis and its timing without wires (above; about 5 minutes on one core).
- `make flow`: the logic through the kit's stock OpenROAD flow (flow/run.py, the bench `flow`; above), in
  build/flow; `make layout-plot FLOW_DIR=<a flow's work folder> FLOW_RUN="<that run>"` draws docs/layout-logic.png
  with KLayout ($PYTHON_EXE).
- `make lane`: the bench `lane` at typical (`signoff sim signoff/ipamdqslice.toml lane --corner tt_0p70V_25C`):
  the block simulations, the model, the training logic on the model, the driver at the ZQ codes (Zout, far-end RLM,
  the codes frozen over supply and temperature), then the transistor lane with the codes it found and, beside its
  transient, the model's sub-eye widths; it succeeds when the lane's PRBS rows are met. `make lane CORNER=ss_0p665V_100C` runs another corner.
  About 25 to 30 minutes alone at ss (the block stage about 7 minutes of wall with its parts side by side, then one
  run of 592 bits at about 2 to 2.6 CPU seconds a bit); one period (352 bits) at the other corners.
- `make signoff`: the whole sign-off run; `make plots`: the plots in docs/ from the named runs; `make datasheet
  RUN_DIR=<a sign-off run's output folder> RUN_NAME="<that run>"`: docs/datasheet.md (every row with its corner,
  limit, figure, source and status, the pins, the block diagram, the codes, the energy by block, the plots).
- `make wireloads BASE=<a sign-off run's output folder> BASE_NAME="<that run>"`: the wire-load study (outside CI):
  every bench that a row names, at every corner, with the estimated wire loads doubled (wload = 2), and
  docs/wire-loads.md, written by wireloads/report.py, with every row at both wire loads. About 22 minutes on 8
  cores.
- One block's bench while designing: `signoff sim signoff/ipamdqslice.toml BLOCK --corner tt_0p70V_25C`;
  `signoff sim signoff/ipamdqslice.toml blocks --corner ss_0p665V_100C` for the calibrated driver and the model
  without the lane's transient (no row names bench blocks: the sign-off takes the same figures from bench lane,
  which pays the block stage once a corner; about 6.5 to 8.5 minutes of wall and 7 to 9 CPU minutes on 2 cores
  beside another bench in CI's run of 94bb7d9), `... logic` for the logic's cocotb bench (7.2 minutes in CI's run of 2097815 on 8 cores),
  `... mismatch --corner ss_0p665V_100C` for the threshold error over the twelve slicers and the ZQ comparator's
  mismatch (44.2 CPU minutes and 26 minutes of wall in CI's run of 94bb7d9 on 2 cores, 98 CPU minutes in CI's run
  of 36c6afa on 8; MISMATCH_JOBS ngspice runs at once, by default half the cores, at least 2), `... delay --corner
  ss_0p665V_100C` for the forwarded-clock path's 64 codes and its live code changes (benches/run_delay.py: the
  deck's codes in parts side by side, one ngspice a core, at most four; docs/failures/delay-bench-cpu.md).
- The block stage of `blocks` and `lane` (blocks/link.py measure_all_link) runs its four measurements (link, dac,
  slicer, clock) side by side, IPAM_JOBS of them at once (default: min(4, the cores that the process may use, its
  CPU affinity: 2 under `taskset -c 0,1`); IPAM_JOBS=1 runs them one after the other); the clock part runs its 64
  lines runs in two chains side by side (one with IPAM_JOBS=1). Every job count of the project (IPAM_JOBS,
  MISMATCH_JOBS, the delay bench's parts) follows that affinity, never the machine's CPU count. The
  held levels at the CTLE output are taken first: a link that can carry no PAM4 at its codes stops the stage
  there. IPAM_NICE_BLOCKS / IPAM_NICE_LANE give bench blocks or lane a niceness (unset in CI: at 10, bench blocks
  passed its time-out at ff behind the lanes in CI's run of 6575838).

## Layout of the project

| folder | what |
|---|---|
| cells/ | the fourteen blocks, one hand-written SPICE subcircuit a file, topology and sizes argued in each header |
| benches/ | one ngspice deck a block (registered in signoff/ipamdqslice.toml): short, with loops in .control, or written by its committed generator benches/make_<bench>.py (which its second line names); run_delay.py, the command of bench delay, runs benches/delay.sp in parts side by side; behavioural/ holds the stand-ins that closed the lane's deck first, used by no signoff bench |
| wireloads/ | the wire-load study (`make wireloads`): its runs and the generator of docs/wire-loads.md |
| blocks/ | the command benches `lane` (the rows' bench: one run a corner) and `blocks` (design work) (blocks/run.py) and the block simulations that feed the model: the ZQ path and the calibrated driver (zq.py), the TX edge responses and the slots' shifts (tx_edges.py), rx_refdac's thresholds (dac.py), the slicer's sampling instant and offset (slicer.py), the forwarded-clock path (clock.py), what their decks share (decks.py), all the parts of a corner side by side (link.py) |
| tools/ | junctions.py: the junction areas and perimeters of every transistor line (`make junctions`; the rule in docs/interfaces.md) |
| channel/ | the channel's generator (an RLGC ladder fitted to 6 dB at 7 GHz for the trace alone, behind an ideal T line) and what it writes |
| lane/ | the parents (generated by lane/make_parents.py), the lane's deck builder and its measurements |
| measure/ | the measurement code of the transistor benches (PRBS7, waveform reading, decoding, alignment, eyes, energy) |
| mismatch/ | the command bench `mismatch` (run.py): the draws (draw.py), the slicers' flip searches (search.py), the targets (targets.py), the adaptation in rounds (adapt.py), the ZQ comparator under mismatch (zq_part.py) |
| model/ | the model of the link from edge responses (sub-eyes slicer by slicer, peak distortion, the statistical eye, jitter, bathtub, the ZQ path); docs/model.md |
| rtl/ | the logic, synthesisable SystemVerilog |
| synth/ | the logic's synthesis for asap7 and its timing without wires (`make synth`: run.py, the constraints ipam_logic.sdc) |
| flow/ | the logic through the kit's stock OpenROAD flow (`make flow`, bench `flow`): run.py, the block's and the top's configs (dq_lane/config.mk, config.mk), the block's constraints (dq_lane.sdc; the top's are synth/ipam_logic.sdc), the routed logic's timing (sta.tcl) |
| verif/ | the logic's cocotb bench around the model, the Icarus reset test, the command bench `logic` and the training runner (train.py) |
| tests/ | pytest cases; tests/cases/ for inputs that the project writes; tests/faults/ the planted faults |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| docs/ | the datasheet (datasheet.md, written by make_datasheet.py), interfaces and timing, registers, training, the model, the wire-load study (wire-loads.md), plots and their scripts, failures/ (each design failure: what was seen, cause, fix) |
