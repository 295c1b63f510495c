# ipamdqslice

ipamdqslice is the write-direction DQ slice of a memory controller's DRAM interface: one pin at 14 GBd PAM4
(28 Gb/s) on the ASAP7 predictive kit at 0.7 V. A single-ended PAM4 voltage-mode driver with a three-point ZQ loop
(after *A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces*, Sections 3.1 to 3.3), a plain
PAM4 receiver on a forwarded 7 GHz clock, and logic (rtl/, SystemVerilog, eight DQs) that serialises, checks PRBS7
and trains the slice. Pre-layout: every analog block is a hand-written SPICE subcircuit in cells/.

## Block diagram

```
 logic (rtl/): 16:8 @ 1.75 GHz, PRBS7, registers, sequencer, ZQ loop, offset trim, threshold adaptation, delay sweep
   | 16 b @ 1.75 GHz                                                 drv_code, term_trim, trim, dac, dly_code
 TX  tx_ser2to1 --8 b @ 3.5 GHz--> 4 x tx_therm_enc --20 b--> 5 x tx_ser4to1 --14 GS/s--> tx_driver --> pad
         ^ tx_clkbuf <-- quadrature 3.5 GHz (bench)                                         | 200 fF
                                                      channel: 50 ohm RLGC, the trace 6 dB at 7 GHz, pads on top
 ZQ  tx_driver (replica) + rx_term (replica) --> ZQ pad --> 50 ohm to ground; zq_comparator (VDDQ/6, /3, /2)
 RX  pad --> rx_term --> rx_ctle --> 12 x rx_slicer (3 a phase) --> rx_demux1to2 --> 24 b @ 1.75 GHz --> logic
     200 fF  (trim)  ^ vref = vdd/4   ^ 4 x rx_refdac (one a phase); a 6 b offset trim a slicer
 CK  7 GHz forwarded clock (bench), complementary pair of the same trace
        --> clk_rx --> clk_delay (6 b) --> clk_div2quad --> ck0 ck90 ck180 ck270 @ 3.5 GHz
```

Ports and timing: docs/interfaces.md; registers: docs/registers.md; training: docs/training.md; the logic:
docs/logic.md.

## Results

CI's run of 3daed09 (clean clone, 8 cores, 2026-12-23), one bench run a corner. Sources: **transistors**
(schematics with junction areas and estimated wire loads), the **model** (from the same run's block simulations;
its widths at 1e-12 are estimates assuming 0.6 ps rms random jitter on each of two paths, the delay line's jitter
from .noise and 1 mV rms input noise), the **logic** (Icarus), the **flow** (routed logic). Limits: the
specification's.

| row | min / typical / max (corner) | limit | source | bench of that run |
|---|---|---|---|---|
| PRBS7 errors / symbols compared (1) | 0 / 128 at tt and ff, 0 / 265 at ss | 0 / >= 127, every corner | transistors | lane |
| worst sub-eye height, CTLE output | 44.2 (tt) / 44.2 / 49.8 (ff) mV; 49.1 at ss | >= 25 mV at ss | transistors | lane |
| driver Zout after ZQ, lowest / highest level | 45.9 (tt) to 52.6 (ff) ohm; ss 46.2 / 50.7 | 44 to 56 ohm at ss | transistors | lane |
| far-end RLM into rx_term | 0.973 (tt) / 0.973 / 0.980 (ss) | >= 0.92 at ss (stretch 0.97) | transistors | lane |
| worst sub-eye width at 1e-12 (2) | 0.160 (ss) / 0.264 / 0.351 (ff) UI | >= 0.15 UI at ss (stretch 0.25: missed at ss) | model (estimate) | lane |
| threshold error after trim and adaptation (3) | 3.02 mV at ss | <= 10 mV at ss | transistors and the logic on the model | mismatch |
| delay range / largest step / smallest step | 125.9 / 2.45 / 1.49 ps at ss | >= 72 / <= 4 / >= 0 ps | transistors | delay |
| energy per bit | 0.150 (ss) / 0.166 / 0.189 (ff) pJ/bit | <= 0.7 pJ/bit at tt | transistors | lane |
| model against the lane: height / width error | 5.6 / 7.7 % (tt), 15.3 / 17.2 % (ss), 6.9 / 2.0 % (ff) | <= 20 % | model against transistors | lane |
| logic: failures / cases / unknowns after reset | 0 / 12 / 0 | 0 / >= 6 / 0 | logic | logic |
| routed logic: setup / hold slack, violations | +20.7 / +24.1 ps, 0 | >= 0, 0 | flow (slow and fast Liberty, 5 % derate) | flow |
| CTLE boost at 7 GHz; delay's smallest carry step | 5.48 (ff) / 6.04 / 5.72 (ss) dB; 1.48 ps at ss | >= 5 dB; >= 0 ps | transistors | rx_ctle; clk_delay |
| at ss: slicer hysteresis; rx_refdac noise on a threshold | 0.0 mV (both signs' rows); 0.330 mV rms | -0.2 to +0.2 mV; <= 0.333 mV | transistors | rx_slicer; rx_refdac |
| at ss: CTLE's own DC RLM; Zout under comparator mismatch (4) | 0.969 (missed: pending); 45.0 to 54.3 ohm | >= 0.98; 44 to 56 ohm | transistors (the ZQ loop: the logic on the model) | rx_ctle; mismatch |

The last three rows are the project's own. (1) After 128 symbols of each run's own history: at ss 50 words (800
bits simulated), at tt and ff 33 (528 bits). (2) With the slice's own noise at a decision:
0.187 / 0 / 0.313 UI at tt / ss / ff. (3) DAC step included; 240 slicers, 20 seeds. (4) 20 seeds of the
comparator's mismatch. Full notes, the rows
that moved, the model against the lane line by line: docs/model.md, section "Results: the model against the lane
(CI's run of 3daed09)".

Codes that the logic found on each corner's model in the same run (none picked by hand; the trim codes are the
nominal slicers'):

| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | slicers' offset trim (6 bits; 32 is no trim) | DAC low / mid / high (7 bits) | delay code |
|---|---|---|---|---|---|
| tt_0p70V_25C | 18 19 18 21 23 | 9 | 31 (phase 0 mid 30) | 28 / 62 / 95 (phase 0 mid 63; phases 2, 3 high 96; phase 3 low 27) | 15 |
| ss_0p665V_100C | 26 24 27 27 24 | 13 | 31 | 28 / 63 / 98 (phase 3 mid 64; phases 1, 2 high 97) | 31 |
| ff_0p735V_0C | 13 13 15 16 16 | 3 | 30 | 34 / 64 / 94 (phase 1 low 33; phase 3 high 93) | 32 |

![CTLE output eye at typical](docs/eye-typical.png)
![training trace](docs/training.png)

## Verdict

CI's run of 3daed09 ended **SIGNOFF OPEN**. signoff/pending (every unmet row, every part not built) holds no row of
the specification and one of the project's own, ctle_dc_rlm: the CTLE's own DC RLM at ss, 0.969 against 0.98
(docs/failures/rx_ctle-dc-rlm-at-ss.md).

CI's time, latest run (clean clone, 2026-12-23):

| commit | cores | wall | CPU-minutes | tests | spec / faults | verdict |
|---|---|---|---|---|---|---|
| 3daed09 | 8 | 2787 s (46.5 minutes, over the 45) | 327.4 | 811 | 30 of 31 in 2637 s (ctle_dc_rlm pending) / 5 of 5 in 70 s | SIGNOFF OPEN |

On 2 cores about 165 minutes against 120 (estimated from the CPU; not run). Earlier runs and the levers:
docs/failures/ci-cpu-budget.md, section "CI's runs on clean clones, side by side".

**The release**, 4f7640b, ended SIGNOFF PASS in CI's run and in `signoff run signoff/ipamdqslice.toml --release`,
each on a clean clone; docs/datasheet.md, docs/port-note.md and docs/wire-loads.md (`make wireloads` of f995eef,
the release's design) are the release's.

## Known limitations

- With the slice's own noise (slicer 2.1 to 2.5 mV rms, rx_refdac 0.33 mV) the model's worst sub-eye closes at 1e-12 at ss: an estimated 2e-11.
- CTLE's own DC RLM at ss: 0.969 against 0.98 (pending).
- Stretch row subeye_width_stretch missed: 0.160 UI at ss against 0.25.
- Slicer trim range -66.6 to +63.6 mV at ff (-98.6 to +94.6 mV at ss); raw offsets 13.5 mV sigma, worst -40.2 mV, at ss.
- 4:1 serialiser pattern memory: edges spread 16.5 ps peak to peak over PRBS7 at ss (its own bench).
- Driver supply peak: 1.5 to 1.6 times its static current on 3 -> 0.
- Divider start after reset marginal at ss: the lane's phases rotated 2 UI against the model's.
- Model aims missed: rms error a symbol 3.31 / 2.01 mV at ss / ff (aim 2); centring +7.0 ps at tt (aim 4).
- Wire loads doubled (of the release): no row fails where its bench ran through; at ss the lane's analysis stops at the demultiplexer's clock check.

## How to run

Needs ngspice, Icarus, the ASAP7 kit under $PDK_ROOT, the stock OpenROAD flow under $FLOW_HOME and signoff on PATH;
each target makes its own .venv.

- `make check`: the tests (pytest), the command that CI's `.ci/run` calls; about a minute.
- `make lane` (`CORNER=ss_0p665V_100C` for another corner): block simulations, the model, training on the model,
  then the transistor lane at the codes found; log in build/lane.CORNER.txt. 12.3 minutes at tt in a make lane of
  2026-12-23 on 8 cores.
- `make signoff`: the whole sign-off run, as CI runs it after the tests.
- One bench, one corner: `signoff sim signoff/ipamdqslice.toml BENCH --corner tt_0p70V_25C` (BENCH a cell's bench,
  `blocks`, `logic`, `mismatch`, `delay` or `port_note`).
- Studies, outside CI: `make port-note`, `make wireloads`, `make datasheet-benches`, `make datasheet` (arguments in
  the Makefile), `make synth`, `make flow`, `make layout-plot`, `make plots`.

## Layout of the project

| folder | what |
|---|---|
| cells/, benches/ | the fourteen subcircuits (sizes argued in each header); one ngspice deck a block |
| blocks/, lane/, channel/, measure/, mismatch/, model/ | command benches, block simulations, lane, channel, the model |
| rtl/, verif/, synth/, flow/ | the logic, its benches, synthesis and flow |
| signoff/, tests/, docs/ | configuration and pending; tests and faults; documents, docs/failures/ |
