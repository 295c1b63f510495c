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
sign-off run of `.ci/run` on a clean clone of 2026-12-21 of commit 94bb7d9 under `taskset -c 0,1` (CI's run on 2
cores below; signoff then runs two benches at a time; its run on 8 cores gave every figure and code the same). Its
spec check's table and values are the same, byte for byte, as those of CI's run of 9648620, which this table carried
before; every code and every row's figure of 9648620's run is the same as in CI's run of a0d68a5 but for the
model's width agreement at ss (14.48 -> 14.45 %: the lane at ss runs its two periods in one run), and a0d68a5's
were those of CI's run of 36c6afa to the digits printed: the cuts of CPU since then
(docs/failures/ci-cpu-budget.md) moved the clock path's 64 delays by at most 0.015 ps and no other figure that a row
reads. Where a figure moved by more than 5 % against CI's run of 8480838 (three README versions back), the old one
follows an arrow: they moved with the reference DAC's seventh bit (half the step, the same range:
docs/failures/subeye-width-dac-step.md), which also renumbers every DAC code; against CI's run of ffa50dd the
codes and the transistor figures of the blocks are the same, and the lane's moved where it now runs one PRBS7
period at tt and ff (marked `<-` with ffa50dd's figure).

Codes that the logic found (bench `blocks` of that run; the lane's training at the same corner finds the same):

| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | DAC low / mid / high (7 bits) | delay code |
|---|---|---|---|---|
| tt_0p70V_25C | 18 19 18 20 23 | 9 | 35 / 61 / 87 (phases 1 to 3 mid 62) | 18 |
| ss_0p665V_100C | 26 24 26 27 24 | 13 | 35 / 62 / 88 | 36 |
| ff_0p735V_0C | 13 13 15 16 16 | 3 | 39 / 63 / 87 | 36 |

| figure | value | limit | source | corner | run |
|---|---|---|---|---|---|
| Zout min / max after ZQ calibration | 46.2 / 50.7 ohm (tt 47.2 / 50.5, ff 49.1 / 52.6) | 44 to 56 (stretch at tt, ff) | transistors | ss_0p665V_100C | CI, blocks |
| Zout min-max with the ss codes frozen: vdd -5 % / +5 % / 0 C | 46.6-52.8 / 45.7-49.7 / 43.4-49.2 ohm (at ff frozen at 100 C: 52.6-56.04) | (printed, no row) | transistors | ss codes | CI, blocks |
| Zout min / max under the ZQ comparator's mismatch (20 seeds, the logic's ZQ loop, Zout on transistors) | 43.9 / 55.0 ohm (seed 16 the lowest, under 44; 17 distinct code sets; comparator offset 5.1 mV sigma, worst 18.5 mV) | (printed, no row yet) | transistors (offsets, Zout), logic on the model (codes) | ss_0p665V_100C | CI, mismatch |
| far-end RLM (through the channel into rx_term) | 0.987 (tt 0.982, ff 0.980) | >= 0.92 (stretch 0.97) | transistors | ss_0p665V_100C | CI, blocks |
| worst sub-eye width at 1e-12, slicer by slicer (each at its trained threshold around its trained instant; the worst of twelve) | **0.164 UI** (phase 2 high at code 88, margins 4.5 / 7.2 ps) <- 0.143 (6-bit DAC, code 44); tt 0.293 <- 0.252, ff 0.357 | >= 0.15 (stretch 0.25) | model (estimate) | ss_0p665V_100C | CI, blocks |
| for reference: the widest span at one fixed threshold / the contour's span (best threshold at every instant) | 0.168 / 0.205 UI (tt 0.305 / 0.341, ff 0.417 / 0.435) | (printed) | model (estimate) | ss_0p665V_100C | CI, blocks; docs/bathtub.png |
| serialiser slots' edge shifts (rise and fall, spread) | 1.65 ps (tt 1.37, ff 1.17) | (printed; carried in the model) | transistors | ss_0p665V_100C | CI, blocks |
| threshold error after adaptation, DAC step included, over all twelve slicers and four DACs, the CTLE's devices drawn too | 2.73 mV (seed 2, phase 3, high threshold) <- 4.79 mV | <= 10 mV | transistors (offsets, thresholds), logic on the model (codes) | ss_0p665V_100C | CI, mismatch: 20 seeds, 240 slicers |
| slicer offset sigma / worst; CTLE output offset sigma; DAC step | 21.7 / 62.1 mV <- 23.3 / 65.4; 2.9 mV <- 3.2; 3.14 mV <- 6.33 | (printed) | transistors | ss_0p665V_100C | CI, mismatch |
| logic bench: failures / cases / unknown outputs after reset | 0 / 8 / 0 | 0 / >= 6 / 0 | logic (Icarus 13, cocotb 2.1) on the synthetic model | | CI, logic |
| symbols compared / symbol errors / bubbles / latency (timing plan's) | 257 / 0 / 0 / 15 symbols (tt 137 / 0 / 0 / 16 <- 257, ff 137 / 0 / 0 / 16 <- 257) | >= 127 / 0 | transistors | ss_0p665V_100C | CI, lane: PRBS7 seed 0x7F; at ss two periods in one run of 37 words (592 bits simulated), at tt and ff one period in one run of 22 words (352 bits) (lane/run_lane.py, docs/failures/lane-segments-history.md) |
| worst sub-eye height at the slicers' sampling instant (low / mid / high), left / right margin of the worst | 42.9 mV (45.2 / 42.9 / 50.5), 26.2 / 14.6 ps | >= 25 mV | transistors | ss_0p665V_100C | CI, lane |
| the same at tt and ff, over one PRBS7 period (each slicer about 34 symbols, against about 64 over two: a kinder worst; no binding row reads it) | 43.4 mV (45.7 / 43.4 / 48.7), 26.8 / 16.4 ps (over two periods in CI's run of ffa50dd 42.3); 49.6 mV (51.3 / 49.6 / 54.0) | >= 25 (stretch at these corners) | transistors | tt; ff | CI, lane; docs/eye-typical.png (tt) |
| model against the lane, sub-eye by sub-eye at the lane's own instants and symbols (the run's own pattern and start) | 13.4 % / 14.5 % (ss); tt 6.7 / 6.1 %, ff 13.2 / 2.5 % | <= 20 % | model vs transistors, same codes, symbols and instants | ss_0p665V_100C | CI, lane |
| energy per bit | 0.166 pJ/bit (ss 0.148, ff 0.189; by block in docs/datasheet.md) | <= 0.7 | transistors | tt_0p70V_25C | CI, lane, over the compared symbols |
| CPU per simulated bit (start-up included) | 2.39 s (ss 2.12, ff 2.26) on 2 cores; 2.11 s (ss 2.00, ff 2.27) in CI's run of 94bb7d9 on 8 cores; 3.49 (ss 3.22, ff 3.71) in CI's run of 36c6afa on 8 cores | aim <= 2 | transistors: 2 ps Gear; rusage CPU, which moves by 15 to 30 % with the machine's load (docs/failures/ci-cpu-budget.md, docs/failures/lane-time-step.md) | tt_0p70V_25C | CI on 2 cores and on 8, lane |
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

## Sign-off

`signoff` is a tool that this project needs (it is installed on the machine, not part of the project): it runs
the project's benches at the typical, slow and fast corners and holds each figure to the specification's locked
limits (signoff/ipamdqslice.limits.toml, an equal copy of the locked file, included by signoff/ipamdqslice.toml).
Only a last line of `SIGNOFF PASS` is signed off. Today's verdict is **SIGNOFF OPEN**: every row that is not met
and every block, bench and fault of the specification not built yet stands in signoff/pending, which CI prints.
CI's run on a clean clone of commit 94bb7d9 under `taskset -c 0,1` (2026-12-21, as a machine of 2 cores: nproc
and every job count said 2, signoff ran two benches at a time; ../shared beside it, an empty HOME, CI=true, nothing
else running on the machine) gave the figures above and ended SIGNOFF OPEN, exit 0: lock passed; the spec check
passed 22 of 25 items in 4906 s, the three open being the flow's rows, which stand in pending, and every row at every
corner had its value; the faults check caught all four planted faults in 109 s (the logic's thermometer decode, the
ZQ comparator's crossed taps: zout_max out of range, the CTLE's degeneration: its boost at 7 GHz under the
project's row ctle_boost_7ghz, the delay line's swapped weights: its carry step 7 -> 8 under the project's row
clk_delay_carry_step). **CI took 5101 s (85 minutes) on 2 cores, 166.2 CPU-minutes**, against at most 100 minutes
and 180 CPU-minutes there. Each bench on the 2 cores (wall from its log's times read during the run, beside one
other bench; CPU as the bench prints it): lane tt / ss / ff 24.1 / 33.6 / 26.9 minutes (block stage parts 535 / 523
/ 563 CPU s, the transient 842 / 1252 / 797 CPU s, 2.12 to 2.39 CPU s a bit), blocks tt / ss / ff 6.5 / 7.2 / 8.4
minutes (parts 442 / 478 / 430 CPU s), mismatch 25.8 minutes (2650 CPU s: nominal link 493, ZQ part 515, the
slicers' stages about 1590), delay 8.2 minutes (490 CPU s, two parts), logic 2.5 (rx_ctle at three corners and
clk_delay at ss not timed in this run; 0.3 a corner and 2.4 minutes in 9648620's). CI's run on a clean clone of the same commit on all 8 cores ended the same way,
with the spec check's table and values the same: **1884 s (31 minutes) on 8 cores, 158.5 CPU-minutes** (the spec
check 1706 s, the faults 106 s), against an aim of 30 minutes and at most 45; each bench there: lane tt / ss / ff
21.3 / 28.4 / 22.4 minutes (the transient 742 / 1184 / 800 CPU s, 2.11 / 2.00 / 2.27 CPU s a bit), blocks 9.2 to
9.4, mismatch 19.2 (2727 CPU s), delay 5.5 (four parts, 405 CPU s), logic 2.2, clk_delay 1.8. Against CI's run of
9648620 (180.6 CPU-minutes and 92 minutes on 2 cores, 165.6 and 30 minutes on 8), the mismatch bench's fine decks
hold the slicer's DAC part at its code (its R-2R ladder as it is, its code inverters' outputs at the volts of the
DAC's own operating point there: the bench's every figure, decision and DAC value the same; about 9.5 CPU-minutes
less on 2 cores) and the block stage's DAC deck starts each operating point at gmin stepping (the same thr_v to the
bit; about 1.4 CPU-minutes); the machine gave the rest (the same decks cost 15 to 30 % more or less with when they
run: the block stage's parts 430 to 563 CPU s within the one 2-core run). The work before the cuts took 343.4 CPU
minutes and 59 minutes in CI's run of 36c6afa on 8 cores.
What was cut, what was tried and left, and what is still open is in docs/failures/ci-cpu-budget.md.

## Use

On a fresh machine with ngspice, Icarus, the ASAP7 kit under $PDK_ROOT and signoff on PATH, each target sets itself
up (a Python virtual environment in .venv with numpy, scipy, matplotlib, pytest and cocotb):

- `make check`: the tests (pytest), which `.ci/run` calls.
- `make lane`: the bench `lane` at typical (`signoff sim signoff/ipamdqslice.toml lane --corner tt_0p70V_25C`):
  the block simulations, the model, the training logic on the model, then the transistor lane with the codes it
  found; it succeeds when the lane's PRBS rows are met. `make lane CORNER=ss_0p665V_100C` runs another corner.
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
  (about 6.5 to 8.5 minutes of wall and 7 to 9 CPU minutes on 2 cores beside another bench in CI's run of 94bb7d9), `... logic` for the logic's cocotb bench (about 3 minutes),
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
| blocks/ | the command benches `blocks` and `lane` (blocks/run.py) and the block simulations that feed the model: the ZQ path and the calibrated driver (zq.py), the TX edge responses and the slots' shifts (tx_edges.py), rx_refdac's thresholds (dac.py), the slicer's sampling instant and offset (slicer.py), the forwarded-clock path (clock.py), what their decks share (decks.py), all the parts of a corner side by side (link.py) |
| tools/ | junctions.py: the junction areas and perimeters of every transistor line (`make junctions`; the rule in docs/interfaces.md) |
| channel/ | the channel's generator (an RLGC ladder fitted to 6 dB at 7 GHz for the trace alone, behind an ideal T line) and what it writes |
| lane/ | the parents (generated by lane/make_parents.py), the lane's deck builder and its measurements |
| measure/ | the measurement code of the transistor benches (PRBS7, waveform reading, decoding, alignment, eyes, energy) |
| mismatch/ | the command bench `mismatch` (run.py): the draws (draw.py), the slicers' flip searches (search.py), the targets (targets.py), the adaptation in rounds (adapt.py), the ZQ comparator under mismatch (zq_part.py) |
| model/ | the model of the link from edge responses (sub-eyes slicer by slicer, peak distortion, the statistical eye, jitter, bathtub, the ZQ path); docs/model.md |
| rtl/ | the logic, synthesisable SystemVerilog |
| verif/ | the logic's cocotb bench around the model, the Icarus reset test, the command bench `logic` and the training runner (train.py) |
| tests/ | pytest cases; tests/cases/ for inputs that the project writes; tests/faults/ the planted faults |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| docs/ | the datasheet (datasheet.md, written by make_datasheet.py), interfaces and timing, registers, training, the model, the wire-load study (wire-loads.md), plots and their scripts, failures/ (each design failure: what was seen, cause, fix) |
