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

From CI's run of the release, 4f7640b, on a clean clone on 8 cores (2026-12-23): one bench run a corner, every
figure from that run. Sources: **transistors** (schematic simulation of the hand-written cells on the ASAP7 models,
with junction areas and estimated wire loads; no layout of the analog blocks exists), the **model** (built from the
same run's transistor block simulations; its widths at 1e-12 are estimates that assume 0.6 ps rms random jitter on
each of two paths, the delay line's jitter from .noise and 1 mV rms input noise), the **logic** (rtl/ in Icarus) and
the **flow** (the routed logic). The limits are the specification's; where a row binds at one corner, that corner is
named and the others are printed for the trend. Every row, with its status, is in docs/datasheet.md.

| figure | min / typical / max (corner) | limit | source | bench of that run |
|---|---|---|---|---|
| PRBS7 symbol errors / symbols compared (1) | 0 / 137 at tt and ff, 0 / 257 at ss | 0 / >= 127, every corner | transistors | lane |
| worst sub-eye height at the CTLE output (2) | 43.6 (tt) / 43.6 / 50.0 (ff) mV; 44.8 at ss | >= 25 mV at ss | transistors | lane |
| driver Zout after three-point ZQ, lowest and highest level | 46.2 (ss) to 52.6 (ff) ohm; ss 46.2 / 50.7 | 44 to 56 ohm at ss | transistors | lane |
| far-end RLM, through the channel into rx_term | 0.980 (ff) / 0.982 / 0.987 (ss) | >= 0.92 at ss (stretch 0.97) | transistors | lane |
| worst sub-eye width at 1e-12, slicer by slicer (3) | 0.161 (ss) / 0.282 / 0.356 (ff) UI | >= 0.15 UI at ss (stretch 0.25: missed at ss) | model (estimate) | lane |
| threshold error after adaptation, DAC step included (4) | 4.01 mV at ss | <= 10 mV at ss | transistors and the logic on the model | mismatch |
| delay range / largest step / smallest step | 125.9 / 2.45 / 1.49 ps at ss | >= 72 / <= 4 / >= 0 ps | transistors | delay |
| energy per bit | 0.148 (ss) / 0.166 / 0.189 (ff) pJ/bit | <= 0.7 pJ/bit at tt | transistors | lane |
| model against the lane: height / width error (5) | 8.0 / 5.4 % (tt), 16.2 / 14.4 % (ss), 14.0 / 2.5 % (ff) | <= 20 % | model against transistors | lane |
| logic bench: failures / cases / unknown outputs after reset | 0 / 10 / 0 | 0 / >= 6 / 0 | logic | logic |
| routed logic: setup / hold slack, violations | +33.2 / +25.9 ps, 0 | >= 0, 0 | flow (slow and fast Liberty, 5 % derate) | flow |
| the project's own rows: CTLE boost at 7 GHz; the delay line's smallest carry step | 5.51 (ff) / 6.07 / 5.74 (ss) dB; 1.48 ps at ss | >= 5 dB; >= 0 ps | transistors | rx_ctle; clk_delay |

(1) PRBS7, seed 0x7F, through the pads and the channel: at ss two periods in one run of 37 words (592 bits
simulated), at tt and ff one period in one run of 22 words (352 bits); the latency is the timing plan's (15 symbols
at ss, 16 at tt and ff), no thermometer bubble. (2) At each slicer's sampling instant (its clock's crossing plus its
effective aperture), sub-eye by sub-eye (ss low / mid / high 46.8 / 44.8 / 53.1 mV). (3) Each of the twelve slicers
at its trained threshold around its trained instant; the worst is phase 2's high slicer at ss. (4) Over all twelve
slicers and four DACs at 20 seeds (240 slicers), the CTLE's devices drawn too. (5) The model on the lane's own
instants, codes and symbols, sub-eye by sub-eye.

Codes that the logic found, each trained on the model of its corner in the same run (none is picked by hand):

| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | DAC low / mid / high (7 bits) | delay code |
|---|---|---|---|---|
| tt_0p70V_25C | 18 19 18 20 23 | 9 | 35 / 61 / 87 at every phase | 18 |
| ss_0p665V_100C | 26 24 26 27 24 | 13 | 35 / 62 / 88 (phase 2 mid 61; phase 3 mid 61, high 87) | 35 |
| ff_0p735V_0C | 13 13 15 16 16 | 3 | 39 / 63 / 87 (phase 1 low 38; phases 2, 3 high 86; phase 3 low 40) | 35 |

What the design still lacks, each with its figure (docs/datasheet.md, Known limitations): the trained instant sits
8 to 14 ps after the instant of the lane's best worst sub-eye (7.6 to 10.8 mV of height given away), and the
model's data arrive 4 to 6 ps later than the lane's, which the training on the model carries into the lane; the slicers' offsets (21.7 mV sigma, 62.1 mV worst) are taken
by the references, not trimmed; Zout under the ZQ comparator's mismatch reaches 43.9 ohm (seed 16, against 44);
the 4:1 serialiser's edges spread 16.5 ps peak to peak over PRBS7 at ss (5.0 at ff, 7.8 at tt; its own bench) and
the driver's supply peaks at 1.5 to 1.6 times its static current on 3 -> 0; the sub-eye width's stretch is missed at
ss; CI on 2 cores takes 122 minutes against its 120. With the estimated wire loads doubled (docs/wire-loads.md) no
row fails where its bench ran through, but at ss the lane's analysis stops at its timing plan's check of the
demultiplexer's clock, so the lane's transient rows have no figure there (docs/failures/clock-measure-wload2-ss.md).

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
of the specification not built; CI prints it. Today it is empty.

CI (.ci/run) installs what it uses, runs `make check` and then `signoff run` on every configuration in signoff/.
Its run of the release, 4f7640b, on a clean clone (8 cores, ../shared beside it, an empty HOME, CI=true, nothing
else running; started 00:53 on 2026-12-23) ended **SIGNOFF PASS**, exit 0. It ran 638 tests; the lock check passed;
the spec check passed 25 of 25 items in 2114 s; the faults check caught all five planted faults (signoff/
ipamdqslice.toml) in 82 s. The one stretch row missed is subeye_width_stretch (0.161 UI at ss against 0.25).

The release run, `signoff run signoff/ipamdqslice.toml --release` on another clean clone of 4f7640b (the same
set-up, nothing else running; started 01:35 on 2026-12-23, 2086 s), ended **SIGNOFF PASS**, exit 0: lock passed,
the spec check 25 of 25 items in 1991 s, the faults 5 of 5 in 76 s, every row's figure the same as in CI's run. It
lists no open item (signoff/pending is empty) and, as a note that gates nothing, the one stretch row missed.

CI's time:

| commit | cores | wall | CPU-minutes | verdict |
|---|---|---|---|---|
| 4f7640b (the release) | 8 | 2252 s (37.5 minutes) | 246.4 | SIGNOFF PASS |
| d052227 | 2 (`taskset -c 0,1`) | 7325 s (122.1 minutes): over the 120 by 2.1 | 240.1 | SIGNOFF PASS |

The 2-core figure is of d052227, and it stands: the release's 246.4 CPU-minutes on 8 cores are those of CI's run of
026e444 on 8 cores (247.2), whose benches and flow are d052227's, and nothing that the release adds runs in CI but
its tests.
On 2 cores CI is CPU-bound, and the flow is its critical path. Earlier runs and the levers tried on CI's time are
in docs/failures/ci-cpu-budget.md.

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
| blocks/ | the command benches `lane` (the rows' bench: one run a corner) and `blocks` (design work) (blocks/run.py) and the block simulations that feed the model: the ZQ path and the calibrated driver (zq.py), the port note's bench (port_note.py), the TX edge responses, the slots' shifts and the PRBS7 transitions' timing (tx_edges.py), the held levels as the clocked slicers see them (sampled_levels.py), rx_refdac's thresholds and output noise (dac.py), the slicer's sampling instant, offset and input-referred noise (slicer.py), the forwarded-clock path (clock.py), what their decks share (decks.py), all the parts of a corner side by side (link.py) |
| tools/ | junctions.py: the junction areas and perimeters of every transistor line (`make junctions`; the rule in docs/interfaces.md); progress.py: `make lane`'s progress |
| channel/ | the channel's generator (an RLGC ladder fitted to 6 dB at 7 GHz for the trace alone, behind an ideal T line) and what it writes |
| lane/ | the parents (generated by lane/make_parents.py), the lane's deck builder and its measurements |
| measure/ | the measurement code of the transistor benches (PRBS7, waveform reading, decoding, alignment, eyes, energy) |
| mismatch/ | the command bench `mismatch` (run.py): the draws (draw.py), the slicers' flip searches (search.py), the targets (targets.py), the adaptation in rounds (adapt.py), the codes judged and the seeds that fail (judge.py), the ZQ comparator under mismatch (zq_part.py) |
| model/ | the model of the link from edge responses (sub-eyes slicer by slicer, peak distortion, the statistical eye, jitter, bathtub, the ZQ path); docs/model.md |
| rtl/ | the logic, synthesisable SystemVerilog |
| synth/ | the logic's synthesis for asap7 and its timing without wires (`make synth`: run.py, the constraints ipam_logic.sdc) |
| flow/ | the logic through the kit's stock OpenROAD flow (`make flow`, bench `flow`): run.py, the block's and the top's configs (dq_lane/config.mk, config.mk), the block's constraints (dq_lane.sdc; the top's are synth/ipam_logic.sdc), the routed logic's timing (sta.tcl) |
| verif/ | the logic's cocotb bench around the model, the Icarus reset test, the command bench `logic` and the training runner (train.py) |
| tests/ | pytest cases; tests/cases/ for inputs that the project writes; tests/faults/ the planted faults |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| docs/ | the datasheet (datasheet.md, written by make_datasheet.py), the port note (port-note.md, its figures port-note-figures.md by make_port_note_figures.py), interfaces and timing, registers, training, the model, the logic (logic.md), the wire-load study (wire-loads.md), plots and their scripts, failures/ (each design failure: what was seen, cause, fix) |
