# ipamdqslice

ipamdqslice is the write-direction DQ slice of a memory controller's DRAM interface: one pin at 14 GBd PAM4
(28 Gb/s) on the ASAP7 predictive kit at 0.7 V. A single-ended PAM4 voltage-mode driver with a three-point ZQ loop
(after *A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces*, Sections 3.1 to 3.3), a plain
PAM4 receiver on a forwarded 7 GHz clock, and logic (rtl/, SystemVerilog, eight DQs) that serialises, checks PRBS7
and trains the slice. Pre-layout: every analog block is a hand-written SPICE subcircuit in cells/.

## Block diagram

```
 logic (rtl/): 16:8 @ 1.75 GHz, PRBS7, registers, sequencer, ZQ loop, offset trim, threshold adaptation, delay sweep
   | 16 b @ 1.75 GHz                                       drv_code, term_trim, trim, dac, dly_code, ctle_cal
 TX  tx_ser2to1 --8 b @ 3.5 GHz--> 4 x tx_therm_enc --20 b--> 5 x tx_ser4to1 --q, qb 14 GS/s--> tx_driver --> pad
       | ck1g75 to the logic's flops                                ^ 4 phases, 4 pulses of 1 UI        | 200 fF
       ^ tx_clkbuf <-- quadrature 3.5 GHz (bench) ------------------+
                                                      channel: 50 ohm RLGC, the trace 6 dB at 7 GHz, pads on top
 ZQ  tx_driver (replica) + rx_term (replica) --> ZQ pad --> 50 ohm to ground; zq_comparator (VDDQ/6, /3, /2)
 RX  pad --> rx_term --> rx_ctle --> 12 x rx_slicer (3 a phase) --> rx_demux1to2 --> 24 b @ 1.75 GHz --> logic
     200 fF  (trim)  ^ vref = vdd/4   ^ 4 x rx_refdac (one a phase); a 6 b offset trim a slicer
                     ^ cal (ctle_cal: the gates joined while the offset trim runs, the TX holding level 1)
 CK  7 GHz forwarded clock (bench), complementary pair of the same trace
        --> clk_rx --> clk_delay (6 b) --> clk_div2quad --> ck0 ck90 ck180 ck270 @ 3.5 GHz
```

Ports and timing: docs/interfaces.md; registers: docs/registers.md; training: docs/training.md; the logic:
docs/logic.md.

## Results

CI's run of de40dd0 (clean clone, 8 cores, an empty HOME, nothing else running, 2026-12-24), one bench run a
corner. Sources: **transistors** (schematics with junction areas and estimated wire loads), the **model** (from the
same run's block simulations; its widths at 1e-12 are estimates assuming 0.6 ps rms random jitter on each of two
paths, the delay line's jitter from .noise and 1 mV rms input noise), the **logic** (Icarus), the **flow** (routed
logic). Limits: the specification's.

| row | min / typical / max (corner) | limit | source | bench of that run |
|---|---|---|---|---|
| PRBS7 errors / symbols compared (1) | 0 / 128 at tt and ff, 0 / 267 at ss | 0 / >= 127, every corner | transistors | lane |
| worst sub-eye height, CTLE output | 46.2 (tt) / 46.2 / 50.7 (ff) mV; ss 48.5 | >= 25 mV at ss | transistors | lane |
| driver Zout after ZQ, lowest / highest level | 45.9 (tt) to 52.6 (ff) ohm; ss 46.2 / 50.7 | 44 to 56 ohm at ss | transistors | lane |
| far-end RLM into rx_term | 0.973 (tt) / 0.973 / 0.980 (ss) | >= 0.92 at ss (stretch 0.97) | transistors | lane |
| worst sub-eye width at 1e-12 (2) | 0.160 (ss) / 0.264 / 0.357 (ff) UI | >= 0.15 UI at ss (stretch 0.25: missed at ss) | model (estimate) | lane |
| threshold error after trim and adaptation (3) | 3.17 mV at ss | <= 10 mV at ss | transistors and the logic on the model | mismatch |
| delay range / largest step / smallest step | 125.9 / 2.45 / 1.49 ps at ss | >= 72 / <= 4 / >= 0 ps | transistors | delay |
| energy per bit | 0.157 (ss) / 0.173 / 0.197 (ff) pJ/bit | <= 0.7 pJ/bit at tt | transistors | lane |
| model against the lane: height / width error | 5.0 / 4.9 % (tt), 9.1 / 7.5 % (ss), 5.3 / 3.0 % (ff) | <= 20 % | model against transistors | lane |
| logic: failures / cases / unknowns after reset | 0 / 12 / 0 | 0 / >= 6 / 0 | logic | logic |
| routed logic: setup / hold slack, violations | +11.7 / +22.2 ps, 0 | >= 0, 0 | flow (slow and fast Liberty, 5 % derate) | flow |
| CTLE boost at 7 GHz; delay's smallest carry step | 5.48 (ff) / 6.04 dB; 1.49 ps at ss | >= 5 dB; >= 0 ps | transistors | rx_ctle; clk_delay |
| at ss: slicer hysteresis; rx_refdac noise on a threshold | 0.0 mV (both signs' rows); 0.330 mV rms | -0.2 to +0.2 mV; <= 0.333 mV | transistors | rx_slicer; rx_refdac |
| at ss: CTLE's own DC RLM; Zout under comparator mismatch (4) | 0.969 (missed: pending); 45.0 to 54.3 ohm | >= 0.98; 44 to 56 ohm | transistors (the ZQ loop: the logic on the model) | rx_ctle; mismatch |
| the slicers' input while the offset trim runs: first trial / search's end (5) | -0.37 (ss) / -0.22 / -0.13 (ff); -0.09 (ff) / -0.08 / -0.05 (ss) mV | -1 to +1 mV, every corner | transistors | rx_slice_cal |

The last four rows are the project's own. (1) After 128 symbols of each run's own history: at ss 50 words (800
bits simulated), at tt and ff 33 (528 bits). (2) With the slice's own noise at a decision (below): 0.161 / 0 /
0.316 UI at tt / ss / ff. (3) DAC step included; 240 slicers, 20 seeds. (4) 20 seeds of the comparator's mismatch.
(5) rx_slice with ctle_cal rising as the trim starts, every DAC at the cal code, the line held at level 1 as the
logic holds it while it trims (docs/training.md, "The offset trim's line and its run-in and restore").
The model against the lane line by line: docs/model.md, sections "Results: the model against the lane" (CI's runs
of 8c47ef0 and of 3daed09).

**The transmitter's edges** (the serialiser's static mux on four 25 % pulses, the driver's gate paths of equal
stage counts): over 132 UI of PRBS7 the serialiser's edges spread 0.53 ps at ss (16.5 ps before), its single UIs
70.9 to 71.9 ps; the driver's rise / fall 9.02 / 9.31 ps at tt; the hand-over from the logic's flops has 93.8 ps of
setup slack at ss; in the lane the PRBS7 transitions cross within 1.3 ps of the held ones (7.4 ps at ss before).
Tables with every corner, the lane's model figures and the energy by supply: docs/model.md, section "Results: the
model against the lane (CI's run of 8c47ef0)".

Codes that the logic found on each corner's model in the same run (none picked by hand):

| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | slicers' offset trim (6 bits; 32 is no trim) | DAC low / mid / high (7 bits) | delay code |
|---|---|---|---|---|---|
| tt_0p70V_25C | 18 19 18 21 23 | 9 | 31 | 28 / 62 / 95 (others within one code) | 27 |
| ss_0p665V_100C | 26 24 27 27 24 | 13 | 31 | 29 / 64 / 98 (others within one code) | 45 |
| ff_0p735V_0C | 13 13 15 16 16 | 3 | 30 | 34 / 64 / 94 (others within one code) | 44 |

![CTLE output eye at typical](docs/eye-typical.png)
![training trace](docs/training.png)

## Verdict

CI's run of de40dd0 ended **SIGNOFF OPEN**, exit 0. signoff/pending (every unmet row, every part not built) holds
no row of the specification and one of the project's own, ctle_dc_rlm: the CTLE's own DC RLM at ss, 0.969 against
0.98 (docs/failures/rx_ctle-dc-rlm-at-ss.md).

CI's time, latest run (clean clone, 2026-12-24):

| commit | cores | wall | CPU-minutes | tests | spec / faults | verdict |
|---|---|---|---|---|---|---|
| de40dd0 | 8 | 3606 s (60.1 minutes, over the 45) | 426.6 | 823 | 34 of 35 in 3390 s (ctle_dc_rlm pending) / 5 of 5 in 109 s | SIGNOFF OPEN |

The flow is the longest path (3389 s; its top's routing 1828 s against 1661 s in CI's run of 8c47ef0). On 2 cores
CI would take far longer than 120 minutes (not run). Earlier runs: docs/failures/ci-cpu-budget.md.

**The release** is 4f7640b (SIGNOFF PASS, also with `--release`); docs/port-note.md and docs/wire-loads.md are the
release's; docs/datasheet.md is from CI's run of de40dd0 (no release run of it).

## Known limitations

- With the slice's own noise (2.67 mV rms at ss) the model's worst sub-eye closes at 1e-12 at ss: an estimated 1.5e-9 (3e-10 in 8c47ef0's run).
- The model's bathtub at ss (docs/bathtub.png) still has two minima a sub-eye, about 0.1 UI apart; cause not isolated (docs/failures/bathtub-two-minima.md).
- CTLE's own DC RLM at ss: 0.969 against 0.98 (pending).
- Stretch row subeye_width_stretch missed: 0.160 UI at ss against 0.25.
- Slicer trim range -66.6 to +63.6 mV at ff (-98.6 to +94.6 mV at ss); raw offsets 13.5 mV sigma, worst -40.2 mV, at ss.
- Driver supply peak 1.33 to 1.43 times its static current on 3 -> 0 (aim 1.2); its level steps' delays spread 4.2 ps at tt, 5.6 at ss.
- CI's time: 60.1 minutes and 426.6 CPU-minutes on 8 cores (the run of f947f04: 50.7 and 354.5).
- After the offset trim the CTLE's output sits a few mV off for about a microsecond (+5.9 mV at tt, -1.8 to -4.4 at ss, against no trim, in design-work runs of the CTLE): the reference gate relaxes from the data's mean to vref's mapping; the first delay sweep runs on it (docs/failures/rx_slice-ctle-cal-tied-low.md).
- The model's rms error a symbol 2.09 / 2.04 mV at ss / ff (aim 2).
- Wire loads doubled (the release's study): at ss the lane stops at the demultiplexer's clock check.

## How to run

Needs ngspice, Icarus, the ASAP7 kit under $PDK_ROOT, the stock OpenROAD flow under $FLOW_HOME and signoff on PATH;
each target makes its own .venv.

- `make check`: the tests (pytest), the command that CI's `.ci/run` calls; about a minute.
- `make lane` (`CORNER=ss_0p665V_100C` for another corner): block simulations, the model, training on the model,
  then the transistor lane at the codes found; log in build/lane.CORNER.txt.
- `make signoff`: the whole sign-off run, as CI runs it after the tests.
- One bench, one corner: `signoff sim signoff/ipamdqslice.toml BENCH --corner tt_0p70V_25C` (BENCH a cell's bench,
  `rx_slice_cal`, `blocks`, `logic`, `mismatch`, `delay` or `port_note`).
- Studies, outside CI: `make port-note`, `make wireloads`, `make datasheet-benches`, `make datasheet` (arguments in
  the Makefile), `make synth`, `make flow`, `make layout-plot`, `make plots`.

## Layout of the project

cells/ the fourteen subcircuits (sizes argued in each header), benches/ one deck a block; blocks/, lane/, channel/,
measure/, mismatch/, model/ the command benches, the lane and the model; rtl/, verif/, synth/, flow/ the logic;
signoff/ the configuration and pending; tests/ the tests and planted faults; docs/ the documents and docs/failures/.
