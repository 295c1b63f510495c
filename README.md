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

**The release** is commit 4f7640b. CI's run of it on a clean clone (8 cores, 2026-12-23) ended SIGNOFF PASS, and
`signoff run signoff/ipamdqslice.toml --release` on another clean clone of it ended SIGNOFF PASS as well (the
Sign-off section). Its datasheet is docs/datasheet.md, with the known limitations of this design. The port note,
on how the reference's driver and calibration carry to ASAP7 at 0.7 V, is docs/port-note.md (`make port-note` of
4f7640b). The wire-load study, every row with the estimated wire loads doubled, is docs/wire-loads.md (`make
wireloads` of f995eef, whose cells, benches, model and logic are the release's; it differs from 4f7640b in the
study's runner and in two windows of the clock part's measurement, which stopped at ss with the wire loads doubled
and give the release's figures to the digit at wload = 1: docs/failures/clock-measure-wload2-ss.md).

Since the release the model that trains the slice has been brought to what its transistors show (the Results
section, The model against the lane): its phases named as the lane's slicers, the levels that the clocked slicers
see, its edges timed by PRBS7's transitions and the slice's own noise printed beside the rows'. The receiver's
margins have been reworked since: each slicer has a 6-bit offset trim that the logic trains before the threshold
adaptation (on the CTLE's new calibration input) and no longer remembers its last decision, rx_refdac's output
capacitance comes from its noise budget and its range is narrowed to where the slicers' reference pairs are
linear, and the ZQ comparator has a preamplifier sized from its mismatch. The figures below are from CI's run of
3daed09; the datasheet and the studies above are the release's.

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

From CI's run of 3daed09 on a clean clone on 8 cores (2026-12-23): one bench run a corner, every figure from that
run. Sources: **transistors** (schematic simulation of the hand-written cells on the ASAP7 models, with junction
areas and estimated wire loads; no layout of the analog blocks exists), the **model** (built from the same run's
transistor block simulations; its widths at 1e-12 are estimates that assume 0.6 ps rms random jitter on each of two
paths, the delay line's jitter from .noise and 1 mV rms input noise, as the specification's width row states them),
the **logic** (rtl/ in Icarus) and the **flow** (the routed logic). The limits are the specification's; where a row
binds at one corner, that corner is named and the others are printed for the trend. docs/datasheet.md is the
release's (4f7640b), with every row of that run.

| figure | min / typical / max (corner) | limit | source | bench of that run |
|---|---|---|---|---|
| PRBS7 symbol errors / symbols compared (1) | 0 / 128 at tt and ff, 0 / 265 at ss | 0 / >= 127, every corner | transistors | lane |
| worst sub-eye height at the CTLE output (2) | 44.2 (tt) / 44.2 / 49.8 (ff) mV; 49.1 at ss | >= 25 mV at ss | transistors | lane |
| driver Zout after three-point ZQ, lowest and highest level | 45.9 (tt) to 52.6 (ff) ohm; ss 46.2 / 50.7 | 44 to 56 ohm at ss | transistors | lane |
| far-end RLM, through the channel into rx_term | 0.973 (tt) / 0.973 / 0.980 (ss) | >= 0.92 at ss (stretch 0.97) | transistors | lane |
| worst sub-eye width at 1e-12, slicer by slicer (3) | 0.160 (ss) / 0.264 / 0.351 (ff) UI | >= 0.15 UI at ss (stretch 0.25: missed at ss) | model (estimate) | lane |
| threshold error after the offset trim and the adaptation, DAC step included (4) | 3.02 mV at ss | <= 10 mV at ss | transistors and the logic on the model | mismatch |
| delay range / largest step / smallest step | 125.9 / 2.45 / 1.49 ps at ss | >= 72 / <= 4 / >= 0 ps | transistors | delay |
| energy per bit | 0.150 (ss) / 0.166 / 0.189 (ff) pJ/bit | <= 0.7 pJ/bit at tt | transistors | lane |
| model against the lane: height / width error (5) | 5.6 / 7.7 % (tt), 15.3 / 17.2 % (ss), 6.9 / 2.0 % (ff) | <= 20 % | model against transistors | lane |
| logic bench: failures / cases / unknown outputs after reset | 0 / 12 / 0 | 0 / >= 6 / 0 | logic | logic |
| routed logic: setup / hold slack, violations | +20.7 / +24.1 ps, 0 | >= 0, 0 | flow (slow and fast Liberty, 5 % derate) | flow |
| the project's own rows: CTLE boost at 7 GHz; the delay line's smallest carry step | 5.48 (ff) / 6.04 / 5.72 (ss) dB; 1.48 ps at ss | >= 5 dB; >= 0 ps | transistors | rx_ctle; clk_delay |
| the project's own rows at ss: the slicer's hysteresis; rx_refdac's noise on a threshold | 0.0 mV (both signs' rows); 0.330 mV rms | -0.2 to +0.2 mV; <= 0.333 mV | transistors | rx_slicer; rx_refdac |
| the project's own rows at ss: the CTLE's own DC RLM; Zout under the ZQ comparator's mismatch (6) | 0.969 (missed: pending); 45.0 to 54.3 ohm | >= 0.98; 44 to 56 ohm | transistors (the ZQ loop: the logic on the model) | rx_ctle; mismatch |

(1) PRBS7, seed 0x7F, through the pads and the channel, each run compared only after 128 symbols of its own history
(docs/failures/lane-compared-from-31-ui.md): at ss two periods in one run of 50 words (800 bits simulated), at tt
and ff one period in one run of 33 words (528 bits); the latency is the timing plan's, no thermometer bubble. (2)
At each slicer's sampling instant (its clock's crossing plus its effective aperture), sub-eye by sub-eye (ss low /
mid / high 50.4 / 49.1 / 57.0 mV). (3) Each of the twelve slicers at its trained threshold around its trained
instant. With the slice's own noise at a decision counted beside the 1 mV (the model against the lane, below) it
is 0 UI at every corner. (4) Over all twelve slicers and four DACs at 20 seeds (240 slicers), the CTLE's devices
drawn too; each seed's slicers trimmed first as the logic trims them (raw offsets 13.5 mV sigma, worst -40.2 mV;
trimmed 3.2 mV sigma, mean -2.7 mV, worst -10.9 mV; trim codes 19 to 46), then adapted; a slicer whose code still
moved is judged at every code it visited (mismatch/judge.py). (5) The model on the lane's own instants, codes and
symbols, sub-eye by sub-eye. (6) The CTLE's DC levels with the pad held at the four far-end levels (0.984 / 0.981
at tt / ff): the redesign that reached 0.984 at ss narrowed the upper sub-eyes to 0.125 UI at ss, so the first cut
stays (docs/failures/rx_ctle-dc-rlm-at-ss.md); Zout over 20 seeds of the comparator's own mismatch, 1.13 mV sigma of
offset (5.07 mV and 43.9 ohm before its preamplifier).

The rows that moved by more than 5 % against CI's run of 1d1f13e, and why: the threshold error 4.54 -> 3.02 mV
(the slicers' offsets are trimmed before the adaptation, and the DAC's step is 2.36 mV at ss against 3.14); the
model's height agreement 7.0 -> 5.6 % (tt), 18.8 -> 15.3 % (ss), 5.5 -> 6.9 % (ff) (the slicer, the DAC and the
CTLE's switch changed the edges and the held levels that the model reads); the logic cases 10 -> 12 (the offset
trim's two); the routed logic's setup slack +33.2 -> +20.7 ps (each DQ's block grew from about 7,200 to 10,100
routed cells with the trim engine and its registers, and the die from 245 x 159 to 278 x 175 um: docs/logic.md).
The sub-eye width moved by less: 0.154 -> 0.160 UI at ss.

### The model against the lane

The logic trains on the model, so the model must see what the transistors see. From the same CI run, the model's
noise-free waveform at the lane's own instants and symbols against the lane's CTLE output (model/report.py
compare_lane; docs/model.md):

| figure (model less lane, unless named) | tt | ss | ff | aim |
|---|---|---|---|---|
| data delay, by the lane's own correlation method on both waveforms (1 ps steps) | +1 ps | 0 ps | +1 ps | within 1 ps |
| rms error a symbol (mean) | 1.62 mV (+0.20) | 3.31 mV (-1.55) | 2.01 mV (+1.48) | within 2 mV |
| worst margin error, phase by phase and sub-eye by sub-eye (its slicer) | -3.3 ps (p2 mid, right) | -5.6 ps (p1 mid, right) | -2.1 ps (p2 high, left) | |
| the lane's worst sub-eye, left less right margin: the trained instant's centring | +7.0 ps | -0.6 ps | +3.4 ps | within 4 ps |
| the model's phases against the lane's slicers: rotation, and instant less its whole UIs | 0, -1.8 ps | 2 UI, -0.3 ps | 0, -1.1 ps | 0 |
| the held levels at the slicers' aperture less their operating points, levels 0 .. 3 | +4.3 / +1.6 / -1.3 / -4.5 mV | +2.4 / +0.9 / -0.8 / -2.8 mV | +6.3 / +2.2 / -2.0 / -6.5 mV | |
| PRBS7 transitions against the held edges, rise / fall (sd) | -4.1 / -3.3 ps (1.8 / 2.0) | -7.4 / -5.7 ps (3.0 / 3.2) | -2.8 / -2.5 ps (1.4 / 1.5) | |
| noise at a decision: input / rx_refdac / slicer / root-sum-square | 1 / 0.32 / 2.13 / 2.37 mV | 1 / 0.33 / 2.45 / 2.67 mV | 1 / 0.33 / 2.10 / 2.35 mV | |
| worst sub-eye width at 1e-12 with that noise; the worst slicer's estimated rate | 0.187 UI; 2e-13 | 0 UI; 2e-11 | 0.313 UI; 2e-16 | |

What each line is: the data delays come from the same stream symbols; the rms error is over the compared symbols
at offset 0. The margins are each phase's sub-eyes on their own symbols (the lane's own margin method on both);
the model's own rows compare left plus right. The centring is the lane's own. The rotation is the model's phase
p's instant against the lane's slicer p's, modulo 4 UI: at ss the divider's start after its reset is marginal at
every delay code, and the lane's started on the other forwarded edge (docs/failures/model-phase-names.md;
tests/test_phase_naming.py shows the naming right where the start is known). The held levels are measured with the
real clocked receiver and each level held (blocks/sampled_levels.py): the slicers' kick-back compresses what they
sample. The PRBS7 lags come from a PRBS7 section at the end of the edge run and time the model's edges: the held
transitions cross later than the same ones within PRBS7 (the serialiser's pattern memory). The noise terms are
rx_refdac's .noise and the slicer's input-referred noise through its own sampling function (docs/model.md, Noise
at a decision); the rows keep the specification's 1 mV.

Against CI's run of 1d1f13e: the rms error a symbol 2.10 / 2.98 / 2.50 mV (tt / ss / ff), the centring +4.6 /
-3.9 / +1.9 ps, the slice's own noise 3.46 / 4.00 / 3.33 mV rms, with which the width at 1e-12 was 0 UI at every
corner. The slicer's offset trim lengthened its integration (its noise 3.78 -> 2.45 mV rms at ss) and rx_refdac's
82 fF took its noise from 0.85 to 0.33 mV: the slice's sub-eyes now open at 1e-12 with its own noise at tt and ff,
not yet at ss (an estimated 2e-11 at the worst slicer). The aims missed: the rms error a symbol at ss and ff (3.31
and 2.01 mV against 2), the centring at tt (+7.0 ps against 4: the trained instant sits 0.016 UI after the centre
of the model's own eye there), and the phase naming at ss; what was tried for the model's aims is in
docs/failures/model-clocked-receiver.md and docs/failures/model-phase-names.md.

Codes that the logic found, each trained on the model of its corner in the same run (none is picked by hand):

| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | slicers' offset trim (6 bits; 32 is no trim) | DAC low / mid / high (7 bits) | delay code |
|---|---|---|---|---|---|
| tt_0p70V_25C | 18 19 18 21 23 | 9 | 31 (phase 0 mid 30) | 28 / 62 / 95 (phase 0 mid 63; phases 2, 3 high 96; phase 3 low 27) | 15 |
| ss_0p665V_100C | 26 24 27 27 24 | 13 | 31 | 28 / 63 / 98 (phase 3 mid 64; phases 1, 2 high 97) | 31 |
| ff_0p735V_0C | 13 13 15 16 16 | 3 | 30 | 34 / 64 / 94 (phase 1 low 33; phase 3 high 93) | 32 |

The trim codes are those of the nominal slicers (no mismatch in the lane): the successive approximation ends a code
below the one whose threshold meets the input, as docs/training.md says.

What the design still lacks, each with its figure: with its own noise at a decision (the slicer's 2.1 to 2.5 mV
rms, rx_refdac's 0.33 mV) the slice's worst sub-eye closes at 1e-12 at ss (an estimated 2e-11;
docs/failures/subeye-width-slicer-noise.md); the CTLE's own DC RLM at ss is 0.969 against the 0.98 aimed at (the
project's row ctle_dc_rlm, pending); the slicer's trim reaches -66.6 to +63.6 mV at ff (its capacitors scale with
the corner's 0.85; -98.6 to +94.6 mV at ss), against raw offsets of 13.5 mV sigma, worst -40.2 mV, at ss; the 4:1 serialiser's pattern memory
(its edges spread 16.5 ps peak to peak over PRBS7 at ss in its own bench) and the driver's supply peak of 1.5 to
1.6 times its static current on 3 -> 0; the divider's start after its reset is marginal at ss; the sub-eye
width's stretch is missed at ss; CI takes 46.5 minutes on 8 cores against its 45, and by its CPU longer than its 120 on 2
cores (the Sign-off section). With the estimated wire loads doubled (docs/wire-loads.md, of the release) no row
fails where its bench ran through, but at ss the lane's analysis stops at its timing plan's check of the
demultiplexer's clock (docs/failures/clock-measure-wload2-ss.md).

![CTLE output eye at typical](docs/eye-typical.png)
![training trace](docs/training.png)

## The logic

rtl/ (SystemVerilog, eight DQs) is synthesised by `make synth` for asap7 (Yosys with read_slang, OpenSTA at the
slow and fast Liberty) and taken through the kit's stock OpenROAD flow by `make flow` (the bench `flow`: one DQ
hardened once and placed eight times under the top, both levels timed at the slow and fast corners with a 5 %
derate). The cells by module, the timing without wires and the flow's figures stage by stage are in
docs/logic.md; the flow's rows are in the results above, the routed logic's plot in docs/layout-logic.png.

## Sign-off

`signoff` is a tool that this project needs; it is installed on the machine, not part of the project. It runs the
benches that the rows name at the typical, slow and fast corners and holds each figure to the specification's
locked limits (signoff/ipamdqslice.limits.toml, an equal copy of the locked file, which signoff/ipamdqslice.toml
includes). Only a last line of SIGNOFF PASS is signed off. signoff/pending lists every row not met and every part
of the specification not built; CI prints it. Today it holds one row of the project's own, none of the
specification's: ctle_dc_rlm, the CTLE's own DC RLM at ss (0.969 against 0.98; its attempts in
docs/failures/rx_ctle-dc-rlm-at-ss.md).

CI (.ci/run) installs what it uses, runs `make check` and then `signoff run` on every configuration in signoff/.
Its runs on clean clones (../shared beside it, an empty HOME, nothing else running, 2026-12-23; the runs before
3daed09's also with CI=true, which nothing in the project reads):

| commit | cores | wall | CPU-minutes | tests | spec / faults | verdict |
|---|---|---|---|---|---|---|
| 3daed09 | 8 | 2787 s (46.5 minutes, over the 45) | 327.4 | 811 | 30 of 31 in 2637 s (ctle_dc_rlm pending) / 5 of 5 in 70 s | SIGNOFF OPEN |
| f19deb8 (the same benches, the lanes and bench mismatch at niceness 5) | 8 | 3079 s | 340.5 | 812 | 30 of 31 in 2891 s / 5 of 5 in 66 s | SIGNOFF OPEN |
| 1d1f13e | 8 | 2454 s | 273.5 | 717 | 25 of 25 in 2262 s / 5 of 5 in 105 s | SIGNOFF PASS |
| 4f7640b (the release) | 8 | 2252 s | 246.4 | 638 | 25 of 25 in 2114 s / 5 of 5 in 82 s | SIGNOFF PASS |
| d052227 | 2 (`taskset -c 0,1`) | 7325 s (122.1 minutes, over the 120) | 240.1 | | | SIGNOFF PASS |

The one stretch row missed is subeye_width_stretch (0.160 UI at ss against 0.25). 3daed09 gave every figure of
f19deb8's run; its flow took 2637 s of the 2787 (docs/logic.md). On 2 cores CI is, by its CPU, over its 120
minutes (not run). The release run, `signoff run signoff/ipamdqslice.toml --release` on another
clean clone of 4f7640b, ended **SIGNOFF PASS** with the same figures as that commit's CI run and no open item. The
runs, what each added and the levers tried are in docs/failures/ci-cpu-budget.md.

## Use

On a machine with ngspice, Icarus, the ASAP7 kit under $PDK_ROOT, the stock OpenROAD flow under $FLOW_HOME (with
Yosys and OpenROAD) and signoff on PATH, each target sets itself up (a Python virtual environment in .venv with
numpy, scipy, matplotlib, pytest and cocotb). A first run:

- `make check`: the tests (pytest), which `.ci/run` calls; about a minute.
- `make lane`: the bench `lane` at typical (`make lane CORNER=ss_0p665V_100C` for another corner): the block
  simulations, the model, the training logic on the model, the driver at the ZQ codes, then the transistor lane
  with the codes that the logic found and the model beside it. It names its log (build/lane.CORNER.txt) and its run
  folder at the start, prints each stage as it ends and the lane's transient as simulated time against its end
  (tools/progress.py), then the whole output; it succeeds when the lane's PRBS rows are met. 12.3 minutes at tt in a
  make lane of 2026-12-23 on 8 cores; at ss the lane runs 592 bits against 352 and takes longer.
- `make signoff`: the whole sign-off run (what CI runs after the tests).

Studies and documents, outside CI:

- `make port-note`: bench `port_note` at the three corners (the ZQ path on transistors, the three-point loop of the
  logic and the one-point calibration on its model, the driver at both code sets on transistors) and
  docs/port-note-figures.md, which docs/port-note.md reads; about 40 s.
- `make wireloads BASE=<a sign-off run's output folder> BASE_NAME="<that run>"`: every bench that a row names, at
  every corner, with the estimated wire loads doubled, and docs/wire-loads.md (wireloads/report.py).
- `make datasheet-benches`: tx_ser4to1 and tx_driver at every corner (the known limitations' figures).
- `make datasheet RUN_DIR=<a sign-off run's output folder> RUN_NAME="<that run>" RELEASE_LOG=<the release run's
  output> RELEASE_NAME="<that run>" BENCH_RUN=build/datasheet-benches BENCH_RUN_NAME="<that run>"`:
  docs/datasheet.md (docs/make_datasheet.py).
- `make synth`, `make flow`, `make layout-plot`: the logic's synthesis, the stock flow, the routed logic's plot
  (docs/logic.md).
- `make plots`: the plots in docs/ from named runs.

While designing, one bench at one corner: `signoff sim signoff/ipamdqslice.toml BENCH --corner tt_0p70V_25C`, with
BENCH a block's bench (the cell's name), `blocks` (the block stage and the model without the lane's transient),
`logic`, `mismatch`, `delay` or `port_note`. Every job count of the project (IPAM_JOBS, the block stage's parts;
MISMATCH_JOBS; the delay bench's parts) follows the cores that the process may use (its CPU affinity), never the
machine's count; IPAM_NICE_BLOCKS / IPAM_NICE_LANE give bench blocks or lane a niceness.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the fourteen blocks, one hand-written SPICE subcircuit a file, topology and sizes argued in each header |
| benches/ | one ngspice deck a block (registered in signoff/ipamdqslice.toml): short, with loops in .control, or written by its committed generator benches/make_<bench>.py (which its second line names); run_delay.py, the command of bench delay, runs benches/delay.sp in parts side by side; behavioural/ holds the stand-ins that closed the lane's deck first, used by no signoff bench |
| wireloads/ | the wire-load study (`make wireloads`): its runs and the generator of docs/wire-loads.md |
| blocks/ | the command benches `lane` (the rows' bench: one run a corner) and `blocks` (design work) (blocks/run.py) and the block simulations that feed the model: the ZQ path and the calibrated driver (zq.py), the port note's bench (port_note.py), the TX edge responses, the slots' shifts and the PRBS7 transitions' timing (tx_edges.py), the held levels as the clocked slicers see them (sampled_levels.py), rx_refdac's thresholds and output noise (dac.py), the slicer's sampling instant, offset, trim step and input-referred noise (slicer.py), the forwarded-clock path (clock.py), what their decks share (decks.py), all the parts of a corner side by side (link.py) |
| tools/ | junctions.py: the junction areas and perimeters of every transistor line (`make junctions`; the rule in docs/interfaces.md); progress.py: `make lane`'s progress |
| channel/ | the channel's generator (an RLGC ladder fitted to 6 dB at 7 GHz for the trace alone, behind an ideal T line) and what it writes |
| lane/ | the parents (generated by lane/make_parents.py), the lane's deck builder and its measurements |
| measure/ | the measurement code of the transistor benches (PRBS7, waveform reading, decoding, alignment, eyes, energy) |
| mismatch/ | the command bench `mismatch` (run.py): the draws (draw.py), the slicers' offset trim on each seed (trim.py), the slicers' flip searches (search.py), the targets (targets.py), the adaptation in rounds (adapt.py), the codes judged and the seeds that fail (judge.py), the ZQ comparator under mismatch (zq_part.py) |
| model/ | the model of the link from edge responses (sub-eyes slicer by slicer, peak distortion, the statistical eye, jitter, bathtub, the ZQ path); docs/model.md |
| rtl/ | the logic, synthesisable SystemVerilog |
| synth/ | the logic's synthesis for asap7 and its timing without wires (`make synth`: run.py, the constraints ipam_logic.sdc) |
| flow/ | the logic through the kit's stock OpenROAD flow (`make flow`, bench `flow`): run.py, the block's and the top's configs (dq_lane/config.mk, config.mk), the block's constraints (dq_lane.sdc; the top's are synth/ipam_logic.sdc), the routed logic's timing (sta.tcl) |
| verif/ | the logic's cocotb bench around the model, the Icarus reset test, the command bench `logic` and the training runner (train.py) |
| tests/ | pytest cases; tests/cases/ for inputs that the project writes; tests/faults/ the planted faults |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| docs/ | the datasheet (datasheet.md, written by make_datasheet.py), the port note (port-note.md, its figures port-note-figures.md by make_port_note_figures.py), interfaces and timing, registers, training, the model, the logic (logic.md), the wire-load study (wire-loads.md), plots and their scripts, failures/ (each design failure: what was seen, cause, fix) |
