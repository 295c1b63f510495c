# ipamdqslice logic: register map and status codes

The logic (rtl/, top `ipam_logic`, parameter NDQ = 8) has one simple synchronous bus on the 875 MHz word clock:
`addr[7:0]`, `wdata[31:0]`, `we` (write on the rising edge of clk while `we` is high) and `rdata[31:0]` (the
register at the `addr` of two cycles before: a read in two registered stages, a DQ's own read register or the
top's, then the top's select). Registers are 32 bits; bits not listed read 0 and
ignore writes. "rw" registers keep what was written; "pulse" bits act once and read 0; "ro" registers read state.
Reset values are given in brackets. Time-outs and counts are in word-clock cycles (= words, 1.143 ns each).

## Global registers

| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CTRL | rw / pulse | [0] start training (pulse), [1] clear the per-DQ counters (pulse), [2] inject one PRBS7 bit error on every DQ (pulse: bit 0 of one word flipped), [3] mission PRBS: in mission mode send PRBS7 instead of the `tx_word` input (rw) [0] |
| 0x01 | STEP_EN | rw | [0] ZQ calibration, [1] threshold adaptation, [2] delay sweep, [3] mission entry (word alignment), [4] the slicers' offset trim [0x1F]; a step whose bit is 0 is skipped, so that steps can be run alone; the order is ZQ, trim, (the first delay sweep,) threshold adaptation, delay sweep, mission entry |
| 0x02 | STATUS | ro | [3:0] state, [7:4] fail step, [11:8] fail code (tables below), [12] busy, [13] pass (mission mode), [14] fail, [15] ZQ range flag, [23:16] DQs that failed the step (or had not finished at its time-out; DQ 0..7), [27:24] ZQ search at the end (0..6 = C0..C6, 7 = termination, 8 = finished), [28] a TX hand-over FIFO under-ran, [29] an RX hand-over FIFO over-ran |
| 0x03 | ZQ_SAT | ro | [7:0] one flag a ZQ search (C0..C6, termination): it reached an end of its code range |
| 0x04 | TO_ZQ | rw | [23:0] time-out of the ZQ step [16384] |
| 0x05 | TO_THR | rw | [23:0] time-out of threshold adaptation [32768: the reset values' 24576 words for eight DQs (8 x 3 x 2 x 512) and the DQs' locks] |
| 0x06 | TO_DLY | rw | [23:0] time-out of the delay sweep [4096] |
| 0x07 | TO_MIS | rw | [23:0] time-out of mission entry (word alignment) [256] |
| 0x08 | ZQ_CFG | rw | [7:0] cycles a code is applied before each comparison (>= 6: the derived codes come through three registered stages and the replica's inputs are registered) [8]; a comparison takes this + 6 cycles |
| 0x09 | THR_CFG | rw | [7:0] lock words: error-free msb words before the PRBS reference locks (>= 1) [16]; [14:8] k: votes an integrator step (1..127) [4]; [27:16] words a tracking phase (>= 128) [512]: the engine serves one DQ's three thresholds in turn, each on its four phases at once, a tracking phase for the lower level and one for the upper, so the step takes NDQ x 3 x 2 x this many words after the locks |
| 0x0A | DLY_CFG | rw | [7:0] words to settle after each code change [8]; [15:8] words counted a code (>= 1) [32]; [21:16] narrowest window accepted by the sweep whose code is kept (>= 1) [4 codes, about 8 ps at ss]; the first sweep, ahead of threshold adaptation, only needs an open code and accepts one |
| 0x0B | MIS_CFG | rw | [7:0] consecutive words in which the marker must sit at the same offset (>= 1) [4] |
| 0x0C | TRM_CFG | rw | [7:0] words to settle after each trial code of the offset trim (>= 1) [8]; [13:8] words counted a bit (>= 1; four decisions a word a slicer) [16]: the trim takes 64 + 3 x 6 x (settle + count) + 128 words (a run-in, the search a threshold at a time with its four phases at once, a restore), every DQ at once (rtl/dq_offs_trim.sv) |
| 0x0D | TO_TRM | rw | [23:0] time-out of the offset trim [1024] |
| 0x10 | DRV_CODE | ro | [24:0] driver codes in use (`drv_code`): [4:0] cmu0, [9:5] cmu1, [14:10] cmu2, [19:15] cmd0, [24:20] cmd1 [18 18 18 20 20, the driver's typical codes (cells/tx_driver.sp), until calibrated]; after a failed calibration see ZQ failure below |
| 0x11 | TERM_TRIM | ro | [4:0] termination trim in use (`term_trim`) [8] |
| 0x12 | ZQ_COUNT0 | ro | [6:0] C0, [14:8] C1, [22:16] C2, [30:24] C3: the counts of the last calibration |
| 0x13 | ZQ_COUNT1 | ro | [6:0] C4, [14:8] C5, [22:16] C6, [28:24] termination count |
| 0x14 | OVR_DRV | rw | [24:0] driver codes (layout of DRV_CODE) [18 18 18 20 20], [31] use them instead of the calibrated ones [0] |
| 0x15 | OVR_TERM | rw | [4:0] termination trim [8], [31] use it instead of the calibrated one [0] |

## Per-DQ registers

DQ d (0..NDQ-1) at base 0x40 + 0x10 d (DQ 0 at 0x40, DQ 7 at 0xB0); offsets:

| offset | name | access | bits |
|---|---|---|---|
| 0x0..0x3 | DAC_Pp | rw | phase p (ck0, ck90, ck180, ck270): the registers that drive the DACs (7 bits each): [6:0] low, [14:8] mid, [22:16] high threshold [31, 63, 96: rx_refdac's codes nearest the CTLE's mid-levels at tt, -81 / -1 / +81 mV]; a write sets the three codes at once; adaptation starts from them and leaves its result in them, and writes are ignored while it runs |
| 0x4..0x7 | TRIM_Pp | rw | phase p: the slicers' offset trim codes (6 bits each, rx_slicer tr0..tr5; zero trim at 32, raising a code raises its slicer's threshold): [5:0] low, [13:8] mid, [21:16] high [32]; the trim step starts every code at 32 and leaves its result in them; writes are ignored while it runs |
| 0x8 | DLY | rw / ro | [5:0] the register that drives the delay line (rw) [32]: the sweep starts from code 0 and leaves its result in it (or the code before it, when it finds no window), and writes are ignored while it runs; ro: [13:8] widest error-free window's first code, [22:16] its length (0: none), [24] sweep done, [25] no window, [26] the window chosen includes code 0 or 63 (measured as far as the range goes: its centre is the centre of what was seen) |
| 0x9 | ALIGN_OVR | rw | [2] word-alignment override enable [0]; [19:16] alignment override offset [0] |
| 0xA | ERR | ro | [23:0] PRBS7 errors since the last clear: bits that break the self-synchronising checker's recurrence (one wrong bit counts three times) plus thermometer bubbles (saturating) |
| 0xB | BUB | ro | [15:0] thermometer bubbles (decision patterns other than 000, 001, 011, 111) since the last clear (saturating) |
| 0xC | WORDS | ro | [23:0] received words since the last clear (saturating) |
| 0xD | DQ_STATUS | ro | [16] offset trim done, [17] the trim ended with a code at 0 or 63; [0] PRBS reference locked, [1] adaptation done, [2] adaptation ended with a code at an end of the DAC range (0 or 127), [3] sweep done, [4] no window, [5] aligned, [11:8] word offset (symbols), [12] TX FIFO under-run, [13] RX FIFO over-run, [14] a tracked level's median sat at an end of the DAC range (an outer level beyond it; the threshold is then pulled towards the middle by half of what lies beyond), [15] the delay window chosen includes code 0 or 63 |
| 0xE | SWEEP_PT | ro | the last delay code the sweep finished: [5:0] code, [23:16] its errored words (words with an error among those counted) |

## Status codes

| state (STATUS[3:0]) | meaning |
|---|---|
| 0 | idle (after reset) |
| 1 | ZQ calibration running |
| 2 | threshold adaptation running |
| 3 | delay sweep running |
| 4 | mission entry: word alignment running (the transmitters send the marker word) |
| 5 | mission mode: training passed; the transmitters send `tx_word` (or PRBS7, CTRL[3]) and `rx_word` carries the recovered words |
| 6 | failed (fail step and fail code say where and why) |
| 7 | the slicers' offset trim running (rx_ctle's cal, rx_slice's port cal, high on every DQ; every DAC at code 64; the transmitters send the steady word 0xAAAAAAAA, every symbol level 1, through the run-in and the search, and PRBS7 again through the restore before cal falls) |

| fail step (STATUS[7:4]) | fail code (STATUS[11:8]) |
|---|---|
| 0 none | 0 none |
| 1 ZQ calibration | 1 time-out: the step did not finish within its TO_ register (a ZQ search held at the end of its range, a reference that never locked, a marker that never arrived) |
| 2 threshold adaptation | 2 no open delay window: no run of at least DLY_CFG[21:16] error-free delay codes in the sweep whose code is kept, or none at all in the first (the code returns to the one in use before the sweep) |
| 3 delay sweep | 3 ZQ code out of range: a search turned at its first code or reached the end of its range without turning (the calibration stops there at once), or a code derived by (3.3.11) to (3.3.15) was clamped to 0..31 |
| 4 mission entry (alignment) | 4 threshold code at an end of the DAC range: an adapted code ended at 0 or 127 |
| 7 offset trim | 5 trim code at an end of its range: a trimmed code ended at 0 or 63 (an offset beyond the trim's range) |

The training status output `train_status[15:0]` is {0, fail, pass, busy, fail code, fail step, state}, from flops: a
word clock behind the sequencer.

## Bit layouts of the other outputs

- `zq_code[24:0]` as DRV_CODE; `zq_on[4:0]`: [0] mu0, [1] mu1, [2] mu2, [3] md0, [4] md1 (1 = the branch
  conducts); `zq_rsel[1:0]` 0, 1, 2 for VDDQ/6, VDDQ/3, VDDQ/2; `zq_clk` rises once a comparison; `zq_out` is read
  through a two-flop synchroniser 3 cycles after `zq_clk` falls.
- `dac_code[84 d + 7 (3 p + t) +: 7]`: DQ d, phase p, threshold t (0 low, 1 mid, 2 high) (every register holds
  code 64 while the offset trim runs, and its own code again after it); `trim_code[72 d + 6 (3 p + t) +: 6]`: the same
  slicer's offset trim (tr0..tr5); `ctle_cal[d]`: DQ d's rx_ctle cal (rx_slice's port cal), high while the trim runs
  (its run-in, search and restore), low otherwise;
  `dly_code[6 d +: 6]`.
- `tx_d[16 d +: 16]` = DQ d's tx_ser2to1 d0..d15 (changed after each falling edge of that DQ's `tx_ck1g75`);
  `rx_q[24 d +: 24]` = DQ d's rx_demux1to2 q0..q23 (sampled on the rising edge of its `rx_ck1g75`).
- `tx_word[32 d +: 32]`, `rx_word[32 d +: 32]`, `rx_word_valid[d]`: mission words (symbol k = bits 2k msb,
  2k+1 lsb, symbol 0 first on the line).

## ZQ failure: which codes a failed calibration leaves

The searches run in order C0, C1, C2, C3, C4, C5, C6, termination. A search whose crossing lies beyond its range
(it turns at its first code, or reaches its end without turning) stops the calibration at once; so does the step's
time-out. The codes then put out (DRV_CODE, TERM_TRIM; rtl/zq_cal.sv, and model/zq.py logic_loop, which the logic
bench compares code by code):

| code | from the searches | when one of them did not run |
|---|---|---|
| mu0 | C0, C1: round(5/6 (C0 + C1)), clamped to 0..31 | keeps its value |
| mu1 | C0, C1, C3, C4: round(2/3 (C3 + C4)) - mu0, clamped | keeps its value |
| mu2 | C3, C4, C6: C6 - round(2/3 (C3 + C4)), clamped | keeps its value |
| md0 | C0, C1, C2: C2, clamped | keeps its value |
| md1 | C0, C1, C3, C4, C5: C5, clamped | keeps its value |
| trim | C3, C4, termination: the termination count | keeps its value |

A saturated search counts at the code it reached (its physical end: the resistor asks for more or less than the
range gives), and a saturated C0 or C3 stands for C1 or C4 too. "Keeps its value" is the value before this
calibration: after reset the driver's typical codes 18 18 18 20 20 and trim 8. A calibration that ran every search
but clamped a derived code puts out every code, clamped, and fails the same way (fail code 3).
