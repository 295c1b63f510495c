# ipamdqslice

ipamdqslice is the write-direction DQ slice of a memory controller's DRAM interface: one pin at 14 GBd PAM4
(28 Gb/s), GDDR-style, on the ASAP7 predictive kit at 0.7 V. Its transmitter is an impedance-matched
single-ended PAM4 voltage-mode driver (three 150 ohm pull-up branches, pull-downs of 75 and 150 ohm, each of
5-bit binary segments) after a quarter-rate serialiser with the thermometer encoder ahead of the 4:1, after the
technique of *A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces* (Sections 3.1 to 3.3). Its
receiver is a plain PAM4 receiver: a transistor termination, a one-stage pseudo-differential CTLE, a three-threshold
reference DAC a phase, twelve StrongARM slicers and a 1:2 retiming demultiplexer, clocked by a forwarded 7 GHz
clock through a clock receiver, a 6-bit switched-load delay and a divide-by-two quadrature generator. It is a
pre-layout design on predictive models: every block is a hand-written SPICE subcircuit in cells/.

## Block diagram

```
 word (bench, standing in for the logic) 16 b @ 1.75 GHz
   |
 TX  tx_ser2to1 --8 b @ 3.5 GHz--> 4 x tx_therm_enc --20 b--> 5 x tx_ser4to1 --14 GS/s--> tx_driver --> pad
         ^ quadrature 3.5 GHz (bench)                                                       | 200 fF
                                                                   channel: 50 ohm RLGC, 6 dB at 7 GHz
 RX  pad --> rx_term --> rx_ctle --> 12 x rx_slicer (3 a phase) --> rx_demux1to2 --> 24 b @ 1.75 GHz
     200 fF     ^ vref = vdd/4     ^ 4 x rx_refdac (one a phase)
 CK  7 GHz forwarded clock (bench), complementary pair of the same trace
        --> clk_rx --> clk_delay (6 b) --> clk_div2quad --> ck0 ck90 ck180 ck270 @ 3.5 GHz
```

The ports, the timing of every hand-over and the reset ports are in docs/interfaces.md; the blocks and their
ports in the specification's blocks page.

## Results

Every figure names its source: **transistors** (a schematic simulation of the hand-written blocks on the ASAP7
models; no layout exists yet) or the channel's fitted **model**. Lane figures come from the lane bench
(lane/run_lane.py: PRBS7 seed 0x7F, 23 words = 184 symbols = 368 bits simulated, the first 48 symbols used to
find the latency, 137 compared, energy integrated over the 274 compared bits), with the codes of lane/codes.toml,
in the sign-off run of `.ci/run` on a clean clone (2026-12-19), which ran the three corners side by side.

| figure | value | limit | source | corner | bits | run |
|---|---|---|---|---|---|---|
| symbols compared / symbol errors | 137 / 0 | >= 127 / 0 | transistors | tt_0p70V_25C | 368 simulated | signoff run, lane, delay code 8 |
| latency | 24 symbols | | transistors | tt_0p70V_25C | 368 | signoff run, lane |
| worst sub-eye height, CTLE output (low / mid / high) | 48.6 mV (52.0 / 50.9 / 48.6) at the eye's centre, 17.9 ps after the clock crossing | >= 25 mV (binds at ss) | transistors | tt_0p70V_25C | 137 symbols | signoff run, lane; docs/eye-typical.png |
| energy per bit (driver 0.117, delay line 0.009, CTLE 0.008, clock receiver / 8 0.007, slicers 0.005, demux 0.003, DAC 0.003, serialiser 0.003, divider 0.002) | 0.151 pJ/bit | <= 0.7 pJ/bit | transistors | tt_0p70V_25C | 274 | signoff run, lane |
| CPU per simulated bit | 5.7 s | aim <= 1 | transistors | tt_0p70V_25C | 368 | signoff run, lane |
| symbols / errors, worst sub-eye, energy | 137 / 0, 42.3 mV, 0.117 pJ/bit | >= 127 / 0, >= 25 mV | transistors | ss_0p665V_100C | 368 | signoff run, lane, delay code 32 |
| symbols / errors, worst sub-eye, energy | 137 / 0, 53.5 mV, 0.208 pJ/bit | >= 127 / 0 | transistors | ff_0p735V_0C | 368 | signoff run, lane, delay code 32 |
| symbol errors at delay codes 8 / 32 / 56 | 0 / 2 / 6 | | transistors | tt_0p70V_25C | 368 each | lane bench runs of the delay-code sweep that chose code 8 (lane/codes.toml) |
| delay line range / largest step / smallest step | 120.0 / 2.31 / 1.21 ps | >= 72 / <= 4 / > 0 ps | transistors | ss_0p665V_100C | | signoff run, delay (benches/delay.sp), 64 codes |
| channel loss at 7 GHz (pads included) | 6.00 dB | 6 dB | model (RLGC ladder, ngspice .ac) | | | channel/make_channel.py; docs/channel-loss.png |
| driver levels, Zout at the four levels | 0 / 116.8 / 233.7 / 349.4 mV; 49.7 / 50.5 / 50.4 / 51.0 ohm | | transistors | tt_0p70V_25C | | bench tx_driver, codes 18 18 18 20 20 |
| CTLE DC gain, peaking at 7 GHz | -3.0 dB, 6.1 dB | | transistors | tt_0p70V_25C | | bench rx_ctle |
| slicer clock-to-q at 20 mV, smallest input decided | 33 ps, 0.1 mV | | transistors | tt_0p70V_25C | | bench rx_slicer |
| divider phase error | 0.001 ps | | transistors | tt_0p70V_25C | | bench clk_div2quad |
| demux bits checked / errors | 456 / 0 | | transistors | tt_0p70V_25C | 456 | bench rx_demux1to2 (decisions 20, 40, 80 ps after their clock) |

The energy counts the slice's own supplies; the TX's quadrature clocks and the word come from bench sources, so
the TX clock tree is not in it. The lane's driver codes are the typical ones at every corner (the driver bench's
codes for ss and ff are not used yet); its delay code is one a corner, until the training's delay sweep sets it.
The lane's CPU cost is about six times the aim: the kit's BSIM-CMG devices cost about 12 us an evaluation and the
lane has about 3400 of them at a 1 ps step (docs/failures/lane-cpu-breakpoints.md, docs/failures/lane-time-step.md).

![CTLE output eye at typical](docs/eye-typical.png)

## Sign-off

`signoff` is a tool that this project needs (it is installed on the machine, not part of the project): it runs
the project's benches at the typical, slow and fast corners and holds each figure to the specification's locked
limits (signoff/ipamdqslice.limits.toml, an equal copy of the locked file, included by signoff/ipamdqslice.toml).
Only a last line of `SIGNOFF PASS` is signed off. Today's verdict is **SIGNOFF OPEN**: every row that is not met
and every block, bench and fault of the specification not built yet stands in signoff/pending, which CI prints.

## Use

On a fresh machine with ngspice, the ASAP7 kit under $PDK_ROOT and signoff on PATH, each target sets itself up
(a Python virtual environment in .venv with numpy, scipy, matplotlib, pytest and cocotb):

- `make lane`: the transistor lane at typical (`signoff sim signoff/ipamdqslice.toml lane --corner
  tt_0p70V_25C`), printing the symbols compared, the symbol errors, the sub-eye height and the energy per bit;
  it succeeds when the lane's PRBS rows are met (signoff sim itself exits non-zero while the model's rows of the
  same bench have no figure). `make lane CORNER=ss_0p665V_100C` runs another corner. About 35 minutes.
- `make check`: the tests (pytest), which `.ci/run` calls.
- `make signoff`: the whole sign-off run; `make plots`: the plots in docs/ from a named run.
- One block's bench while designing: `signoff sim signoff/ipamdqslice.toml BLOCK --corner tt_0p70V_25C`.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the twelve blocks, one hand-written SPICE subcircuit a file, topology and sizes argued in each header |
| benches/ | one short ngspice deck a block (registered in signoff/ipamdqslice.toml); behavioural/ holds the stand-ins that closed the lane's deck first, used by no signoff bench |
| channel/ | the channel's generator (an RLGC ladder fitted to 6 dB at 7 GHz behind an ideal T line) and what it writes |
| lane/ | the parents (generated by lane/make_parents.py), the lane's deck builder, the command bench and the codes |
| measure/ | the measurement code of the transistor benches (PRBS7, waveform reading, decoding, alignment, eyes, energy) |
| model/ | the peak-distortion model of the link (pulse responses, sub-eyes, jitter, bathtub, the ZQ path) |
| tests/ | pytest cases; tests/cases/ for inputs that the project writes |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| docs/ | interfaces and timing, plots and their scripts, failures/ (each design failure: what was seen, cause, fix) |
