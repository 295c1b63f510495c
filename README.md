# ipamdqslice

ipamdqslice is the write-direction DQ slice of a memory controller's DRAM interface: one pin at 14 GBd PAM4
(28 Gb/s), GDDR-style, on the ASAP7 predictive kit at 0.7 V. Its transmitter is an impedance-matched
single-ended PAM4 voltage-mode driver (three 150 ohm pull-up branches, pull-downs of 75 and 150 ohm, each of
5-bit binary segments) after a quarter-rate serialiser with the thermometer encoder ahead of the 4:1, calibrated
by a three-point ZQ loop against an external 50 ohm resistor, after the technique of *A Design of Multi-Level
Single-Ended Transmitters for Memory Interfaces* (Sections 3.1 to 3.3). Its receiver is a plain PAM4 receiver: a
transistor termination with trim legs, a one-stage pseudo-differential CTLE, a three-threshold reference DAC a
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
models; no layout exists yet), the **model** (model/: peak-distortion and statistical analysis of pulse responses
that the same bench run simulated; its rates and widths at 1e-12 are estimates that assume 0.6 ps rms random
jitter on each of two paths, the delay line's jitter from .noise and 1 mV rms input noise) or the **logic** (rtl/
in Icarus). Every code was found by the logic trained on the model of that corner (docs/training.md); none is
picked by hand. Unless a row says otherwise the run is the sign-off run of `.ci/run` on a clean clone of
2026-12-19 of commit 1594bf3 (CI's run below), whose benches ran the three corners side by side.

Codes that the logic found (bench `blocks` of that run; the lane's training at the same corner finds the same):

| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | DAC low / mid / high (every phase) | delay code |
|---|---|---|---|---|
| tt_0p70V_25C | 18 19 18 20 23 | 9 | 18 / 31 / 44 (phase 2 low: 17) | 24 |
| ss_0p665V_100C | 26 24 26 27 24 | 13 | 18 / 31 / 45 (phase 2 high: 46) | 5 |
| ff_0p735V_0C | 13 13 15 16 16 | 3 | 19 / 31 / 43 | 41 |

| figure | value | limit | source | corner | run |
|---|---|---|---|---|---|
| Zout at levels 0 / 1 / 2 / 3 after ZQ calibration | 46.2 / 46.2 / 50.7 / 50.5 ohm | 44 to 56 | transistors | ss_0p665V_100C | CI, blocks |
| Zout min / max | 47.2 / 50.5 ohm; 49.1 / 52.6 ohm | 44 to 56 (stretch at these corners) | transistors | tt; ff | CI, blocks |
| Zout min-max with the ss codes frozen: vdd -5 % / +5 % / 0 C | 46.6-52.8 / 45.7-49.7 / 43.4-49.2 ohm | (printed, no row) | transistors | ss codes | CI, blocks |
| far-end RLM (through the channel into rx_term) | 0.987 (tt 0.982, ff 0.980) | >= 0.92 (stretch 0.97) | transistors | ss_0p665V_100C | CI, blocks |
| worst sub-eye width at 1e-12 | 0.303 UI (tt 0.409, ff 0.507) | >= 0.15 (stretch 0.25) | model (estimate) | ss_0p665V_100C | CI, blocks; docs/bathtub.png (this run, ss) |
| threshold error after adaptation, DAC step included | 7.05 mV (seed_14, phase 0, low threshold) | <= 10 mV | transistors (offsets, thresholds), logic on the model (codes) | ss_0p665V_100C | CI, mismatch: 20 seeds |
| logic bench: failures / cases / unknown outputs after reset | 0 / 8 / 0 | 0 / >= 6 / 0 | logic (Icarus 13, cocotb 2.1) on the synthetic model | | CI, logic |
| symbols compared / symbol errors / bubbles / latency (timing plan's) | 257 / 0 / 0 / 16 symbols (tt 257 / 0 / 0 / 16, ff 257 / 0 / 0 / 16) | >= 127 / 0 | transistors | ss_0p665V_100C | CI, lane: PRBS7 seed 0x7F, 296 symbols = 592 bits simulated, symbols 31 to 287 compared (two PRBS7 periods and three symbols) |
| worst sub-eye height at the slicers' sampling instant (low / mid / high), left / right margin of the worst | 47.8 mV (48.7 / 47.8 / 52.1), 19.2 / 21.0 ps | >= 25 mV | transistors | ss_0p665V_100C | CI, lane, 257 symbols |
| the same at tt and ff | 45.0 mV (47.1 / 45.0 / 48.5), 21.6 / 21.7 ps; 50.4 mV (52.8 / 50.4 / 55.1) | >= 25 (stretch at these corners) | transistors | tt; ff | CI, lane, 257 symbols; docs/eye-typical.png (this run, tt) |
| worst sub-eye width (lane) | 0.529 UI (tt 0.593, ff 0.654) | | transistors | ss_0p665V_100C | CI, lane |
| model against the lane: worst sub-eye height / width | 2.0 % / 10.4 % (model 46.8 mV, 0.584 UI); tt 3.9 % / 7.9 %; ff 11.7 % / 6.7 % | <= 20 % | model vs transistors, same codes, symbols and instant | ss_0p665V_100C | CI, lane |
| energy per bit (driver 0.119, delay line 0.013, CTLE 0.008, clock receiver / 8 0.001, slicers 0.005, TX clock buffer 0.004, demux 0.003, serialiser 0.003, divider 0.002, DAC 0.002) | 0.160 pJ/bit (ss 0.138, ff 0.183) | <= 0.7 | transistors | tt_0p70V_25C | CI, lane, over the 257 compared symbols |
| slow nodes' drift over the compared window (worst) | 0.21 mV (ss 0.37, ff 0.11) | <= 0.5 mV (the run fails beyond) | transistors | tt_0p70V_25C | CI, lane |
| CPU per simulated bit (start-up included) | 0.70 s (ss 0.64, ff 0.75) | aim <= 2 | transistors: 2 ps Gear, about 2900 devices; rusage CPU, which grows with what shares the machine (docs/failures/lane-time-step.md) | tt_0p70V_25C | CI, lane, 592 bits (296 symbols) a corner, the three corners and the other benches side by side |
| delay line range / largest step / smallest step | 117.1 / 2.21 / 1.27 ps (tt 92.9 / 1.73 / 0.77, ff 79.4 / 1.46 / 0.74) | >= 72 / <= 4 / >= 0 ps | transistors | ss_0p665V_100C | CI, delay (tt and ff: the wire-load study's wload = 1 run of 1594bf3); a live code change loses no edge (ck0's period moves 14.3 ps at most) |
| every row with the estimated wire loads doubled (0.3 fF a local net, 2 fF a clock net) | all met at every corner (docs/wire-loads.md); the largest moves: worst sub-eye at ss 47.8 -> 44.1 mV, the model's width agreement at ss 10.4 -> 19.5 %, the model's sub-eye width at ss 0.303 -> 0.255 UI, delay range at ss 117.1 -> 134.2 ps, energy at tt 0.160 -> 0.178 pJ/bit; the lane at ss compared 249 symbols | each row's | transistors (the sub-eye width: model) | every corner | `make wireloads` of 1594bf3 against CI's run of 1594bf3 |
| channel loss at 7 GHz: the trace alone / with the pads | 6.00 / 6.48 dB | 6 dB for the trace | model (RLGC ladder, ngspice .ac) | | channel/make_channel.py; docs/channel-loss.png |
| CTLE DC gain, peaking at 7 GHz, supply rejection at 1 GHz | -3.0 dB, 6.1 dB, 28 dB | | transistors | tt_0p70V_25C | signoff sim rx_ctle |

The energy counts the slice's own supplies, the TX clock buffer (tx_clkbuf) among them; the forwarded clock's line
driver and terminations are printed apart (energy_fwd_clock_pj_per_bit) and are not the slice's. The model's
clock path was 9.7 ps short of the lane's in the first runs of the day (its divider loads were lighter than the
receiver's, docs/failures/model-clock-path-loads.md); the runs above have the receiver's real clock inputs.

![CTLE output eye at typical](docs/eye-typical.png)
![training trace](docs/training.png)

## Sign-off

`signoff` is a tool that this project needs (it is installed on the machine, not part of the project): it runs
the project's benches at the typical, slow and fast corners and holds each figure to the specification's locked
limits (signoff/ipamdqslice.limits.toml, an equal copy of the locked file, included by signoff/ipamdqslice.toml).
Only a last line of `SIGNOFF PASS` is signed off. Today's verdict is **SIGNOFF OPEN**: every row that is not met
and every block, bench and fault of the specification not built yet stands in signoff/pending, which CI prints.
CI's run on a clean clone of commit 1594bf3 (2026-12-19, 8 cores) took 16 min 4 s (`== CI took 964 s on 8
cores`) and ended SIGNOFF OPEN, exit 0: lock passed, 20 of 23 rows met (the three open are the flow's, in
pending), and the four planted faults (the logic's thermometer decode, the ZQ comparator's selector, the CTLE's
degeneration, the delay line's weights) were each caught by the row they aim at. The benches took 12.1 minutes (the
lane's, the long pole: its block stage, then 592 bits at each corner) and the fault runs 3.8; nothing else ran on
the machine.

## Use

On a fresh machine with ngspice, Icarus, the ASAP7 kit under $PDK_ROOT and signoff on PATH, each target sets itself
up (a Python virtual environment in .venv with numpy, scipy, matplotlib, pytest and cocotb):

- `make check`: the tests (pytest), which `.ci/run` calls.
- `make lane`: the bench `lane` at typical (`signoff sim signoff/ipamdqslice.toml lane --corner tt_0p70V_25C`):
  the block simulations, the model, the training logic on the model, then the transistor lane with the codes it
  found; it succeeds when the lane's PRBS rows are met. `make lane CORNER=ss_0p665V_100C` runs another corner.
  About 15 minutes alone (the block stage about 4, then 592 bits at about 1 CPU second a bit).
- `make signoff`: the whole sign-off run; `make plots`: the plots in docs/ from the named runs; `make datasheet
  RUN_DIR=<a sign-off run's output folder> RUN_NAME="<that run>"`: docs/datasheet.md (every row with its corner,
  limit, figure, source and status, the pins, the block diagram, the codes, the energy by block, the plots).
- `make wireloads BASE=<a sign-off run's output folder> BASE_NAME="<that run>"`: the wire-load study (outside CI):
  every bench that a row names, at every corner, with the estimated wire loads doubled (wload = 2), and
  docs/wire-loads.md, written by wireloads/report.py, with every row at both wire loads. About 22 minutes on 8
  cores.
- One block's bench while designing: `signoff sim signoff/ipamdqslice.toml BLOCK --corner tt_0p70V_25C`;
  `signoff sim signoff/ipamdqslice.toml blocks --corner ss_0p665V_100C` for the calibrated driver and the model
  (about 10 minutes), `... logic` for the logic's cocotb bench (about 3 minutes).
- The block stage of `blocks` and `lane` (blocks/link.py measure_all_link) runs its four measurements (link, dac,
  slicer, clock) side by side, IPAM_JOBS of them at once (default: min(4, the CPU count); IPAM_JOBS=1 runs them one
  after the other). The clock path's is the longest: at tt on a shared machine, 533 s of wall for all four with
  IPAM_JOBS=2 against 823 s one after the other, the same figures.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the fourteen blocks, one hand-written SPICE subcircuit a file, topology and sizes argued in each header |
| benches/ | one ngspice deck a block (registered in signoff/ipamdqslice.toml): short, with loops in .control, or written by its committed generator benches/make_<bench>.py (which its second line names); behavioural/ holds the stand-ins that closed the lane's deck first, used by no signoff bench |
| wireloads/ | the wire-load study (`make wireloads`): its runs and the generator of docs/wire-loads.md |
| blocks/ | the command benches `blocks` and `lane` (blocks/run.py) and the block simulations that feed the model: the ZQ path and the calibrated driver (zq.py), the TX pulse responses and all the model's block parts of a corner (link.py), rx_refdac's thresholds (dac.py), the slicer's sampling instant and offset (slicer.py), the forwarded-clock path (clock.py), what their decks share (decks.py) |
| channel/ | the channel's generator (an RLGC ladder fitted to 6 dB at 7 GHz for the trace alone, behind an ideal T line) and what it writes |
| lane/ | the parents (generated by lane/make_parents.py), the lane's deck builder and its measurements |
| measure/ | the measurement code of the transistor benches (PRBS7, waveform reading, decoding, alignment, eyes, energy) |
| mismatch/ | the command bench `mismatch` (seeded threshold offsets, adaptation, effective thresholds) |
| model/ | the peak-distortion model of the link (pulse responses, sub-eyes, jitter, bathtub, the ZQ path); docs/model.md |
| rtl/ | the logic, synthesisable SystemVerilog |
| verif/ | the logic's cocotb bench around the model, the Icarus reset test, the command bench `logic` and the training runner (train.py) |
| tests/ | pytest cases; tests/cases/ for inputs that the project writes; tests/faults/ the planted faults |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| docs/ | the datasheet (datasheet.md, written by make_datasheet.py), interfaces and timing, registers, training, the model, the wire-load study (wire-loads.md), plots and their scripts, failures/ (each design failure: what was seen, cause, fix) |
