# Trained codes moved after e07786b: the bus read's second cycle moved the bench's start of training, not the logic's counts

## What was seen
The `blocks` bench of e07786b (`signoff sim signoff/ipamdqslice.toml blocks --corner ...`, 2026-12-22, under
`taskset -c 2,3`) trained other codes than 2097815 did. Both trainings passed. The ZQ codes did not change (ss 26 24
26 27 24, trim 13; ff 13 13 15 16 16, trim 3). DQ 0's codes (the ones that the bench keeps), as {low, mid, high} for
phases 0..3:

| corner | commit | delay code | DAC codes |
|---|---|---|---|
| ss_0p665V_100C | 2097815 | 36 | 35 61 88 / 35 62 88 / 35 62 88 / 35 61 88 |
| ss_0p665V_100C | e07786b | 35 | 35 62 88 / 35 62 88 / 35 61 88 / 35 61 87 |
| ff_0p735V_0C | 2097815 | 35 | 38 62 87 / 38 62 86 / 39 63 87 / 39 62 87 |
| ff_0p735V_0C | e07786b | 35 | 39 63 87 / 38 63 87 / 39 63 86 / 40 63 86 |

The model at these codes (model/report.py on the same params), at ss: subeye_width 0.1614 UI both times, with the
worst slicer phase 2 high. That slicer's margins went from 4.30 ps left and 7.23 ps right to 2.61 and 8.93 ps, its
offset from the centre went from -0.020 to -0.044 UI, and the error-rate estimate went from 10^-16.10 to 10^-15.65.
At ff the width went from 0.3594 to 0.3558 UI.

## What was run
- The block stage: the bench above, run in the e07786b tree at ss_0p665V_100C and at ff_0p735V_0C (each about 4
  minutes wall). It gave each corner's params.json and training.json. blocks/, cells/, model/ and channel/ are the
  same at 2097815 and e07786b (`git diff --stat 2097815 e07786b` lists none of them), so these params are also
  2097815's.
- Step 4 of blocks/run.py alone: `verif/train.py` train(params, steps = zq, threshold, delay, seed = 1), the call
  that the bench makes. It was run from each commit's tree (`git archive` copies, src-old and
  src-e077 outside the project) on the same params (a small driver script, about 31 s each). A per-word trace was
  added, the same text in both copies (a bench-side patch of the copies, not committed). Once every word clock it records:
  - the sequencer's state;
  - thr_adapt's state, DQ, threshold and word count, and each lane's vote, vote_ok, integrator and sums;
  - the engine's writes and DQ 0's twelve DAC codes;
  - every DQ's delay code, lock and sweep strobe (code, errored words);
  - DQ 0's decisions, reference bits and transmitted symbols.
  The knobs that the trace adds (bench side only): IPAM_READ_EDGES (the rising edges a bus read waits),
  IPAM_PRE_WORDS (words waited after the ZQ step before the model's steps) and IPAM_QUICK (the training registers).
- Without any knob, each copy gave its own bench's codes at both corners, as in the table.
- Not run: the `lane` bench, CI, and the block stage of 2097815's tree (its params would be the same, see above).
  tt was not run. DQs 1 to 7 were compared by their final codes and delay codes only; the trace holds DQ 0's DAC
  codes word by word.

## Cause
**The logic's three changes move nothing.** 2097815's RTL was run with its bus read waiting two rising edges
(IPAM_READ_EDGES=2), as e07786b's logic bench does. It gave e07786b's codes exactly, at ss and at ff, for all eight
DQs: DAC codes, delay codes, windows, ZQ codes and step lengths. The trace agreed word by word over all 14,572 (ss)
and 13,648 (ff) word clocks:
- the sequencer's states;
- thr_adapt's states, DQ, threshold and word count;
- every valid vote, each integrator and sum, and every write and the codes it wrote;
- DQ 0's decisions and DAC codes, every DQ's delay code and lock, and every sweep count;
- the transmitted symbols.
Three registers differed, and nothing reads them where they differed:
- exp_bits before a DQ's lock (now 0): 4,799 words at ss, 4,392 at ff;
- a lane's vote register in words without vote_ok;
- wr_code in words without a write.
So the registered FIFO write, the reference bits from flops and codes_q keep every count at the same cycle, as
docs/failures/flow-paths-across-the-die.md says.

**The cycle that moved the codes is in the bench.** The two-stage register read makes verif/logic_bench.py's read
one word clock longer:
1. train() polls the ZQ step every 64 words plus a read: 65 words at 2097815, 66 at e07786b. At ss the ZQ loop
   passes at word 4728 in both (same logic, same ZQ model). 2097815's bench sees the pass at its 73rd poll (word
   4760) and e07786b's at its 72nd (word 4767), so the model's steps start 7 word clocks later (sequencer at word
   4764 against 4771). At ff the pass is at word 3832: poll 59 (word 3850) against poll 58 (word 3843), 7 words
   *earlier*.
2. Two things set what the model's steps see, and neither is tied to the sequencer's start:
   - The transmitted PRBS7 comes from prbs7_gen, which runs from reset. Each step therefore counts other symbols,
     from the first PRBS word of the first sweep on (relative word 4: 0x9e280000 against 0x7f540000).
   - The model's noise is drawn a block of two words at a time (BLOCK_WORDS), seeded by the block's number since
     the switch to the model. With an odd shift of 7 words, every block falls on other words and other symbols.

**Which step moved first (ss; words from the sequencer's start of the model's steps, one word = 1144 ps).**
1. The first delay sweep, on the start codes 39/63/88 ahead of adaptation (words 0 to 1668, 10 settling and 16
   counted words a code). Its counts differ from its first code on: code 0 had 0 errored words of 16 at 2097815 and
   1 at e07786b (word 30). DQ 0's widest run of open codes went from 30..41 (12 codes) to 29..41 (13 codes). Its
   centre stayed 35, so adaptation ran at the same delay code. DQ 1's centre moved, 36 against 35 (word 1669).
2. Threshold adaptation, DQ 0 served first (blind from word 1672, locked at 1693 both times, then 127 valid words a
   tracking phase, 508 valid lane-words in each). The blind phase's first code move differs at word 1674: phase 0's
   mid code against phase 3's. The final code is the rounded mean (sum_lo + sum_hi) / 128:

   | slicer | 2097815 | e07786b |
   |---|---|---|
   | mid, phase 0 | 61.33 -> 61 | 61.59 -> 62 |
   | mid, phase 2 | 61.73 -> 62 | 61.44 -> 61 |
   | high, phase 3 | 87.60 -> 88 | 87.43 -> 87 |

   The other nine codes kept their rounded value. All low codes are 35, from means of 34.78 to 35.48.
3. The second delay sweep, on the adapted codes (words 7867 to 9535). DQ 0's code 29, the left edge of the window,
   had 1 errored word of its 16 at 2097815 and 0 at e07786b (word 8651). The window became 29..42 (14 codes,
   centre 29 + 13 // 2 = 35) instead of 30..42 (13 codes, centre 36). The right edge is the same in both: 42 open,
   43 closed (3 against 2 errored words).

At ff the first sweep already moved DQ 0's code. Codes 49 and 50 had no errored word at 2097815 and 2 each at
e07786b (words 1304 and 1330): window 23..50 (28 codes, centre 36) at 2097815, 23..48 (26, centre 35) at e07786b.
Adaptation then ran one code apart, and 8 of the 12 DAC codes came out one code apart (e.g. phase 3 low, mean 38.88
against 39.98). The second sweep found 22..49, centre 35, in both.

**The codes are draws of the training's noise.** 2097815's RTL and bench were run with the model's steps started
0 to 15 words later (IPAM_PRE_WORDS=0..15, 16 runs a corner, the bench's quick training):
- ss: DQ 0's delay code was 35 in 6 runs and 36 in 10. Over all eight DQs (each with its own noise seeds) it was
  35 in 55 and 36 in 73 of 128. Each DAC code took two or three neighbouring codes: low 34..36, mid 61..62, high
  87..89.
- ss, IPAM_PRE_WORDS=7: exactly e07786b's codes for all eight DQs. The bench switched to the model at word 4768,
  as at e07786b, and the sequencer started one word before e07786b's (4770 against 4771).
- ff: DQ 0's delay code was 35 in 7 runs and 36 in 9. All DQs gave 34 to 37. The DAC codes took 38..40, 62..63 and
  86..88.
- Inside one run the eight DQs already differ the same way (e07786b at ss: four DQs at 35, four at 36).
- The model at DQ 0's codes of the 16 ss runs: subeye_width 0.1614 UI in 9, 0.1577 in 3 and 0.1511 in 3. The
  start 14 words later gave 0.1313 UI: phase 0's high code at 89, below row subeye_width's 0.15 UI. At ff the
  widths were 0.356 to 0.381 UI.
- With the registers' reset lengths instead of the quick training (IPAM_QUICK=512,4,8,32,4: 512 words a tracking
  phase, 32 counted words a code; starts 0 to 7 words later, 8 runs at ss), the DAC codes held 35 / 62 / 88 in 57
  to 64 of the 64 DQ-runs of each slicer. The width was 0.1614 UI in all 8 runs. The delay code was still 35 in
  2 runs and 36 in 6 (margins 2.61 or 4.30 ps left). The training then took 34,677 words instead of 14,561, about
  85 s of Icarus instead of 31.

## What it means
- A cycle of latency in the logic's data path, in the reference, or between the DQs and thr_adapt does not move a
  trained code. Each step starts from the sequencer and counts the same words, and the trace showed it for these
  changes word by word.
- A cycle anywhere before the training starts does move the codes, through the bench. The cycle can be in the bus
  read, which the bench's polls see, or in any change of when the bench writes the start. The training then
  counts other symbols under other noise, and the codes move within their spread:
  - the delay code by one (one code is about 1.7 ps at ss), through whether an edge code saw an errored word among
    its 16;
  - a DAC code by one, through a mean of two 64-word sums that sits near a half code.
  This is the training's design resolution (finite counts), not a flaw of e07786b.
- No RTL change is needed for this.
- The comparison of one run against the next is not like for like while the draw follows the bench's timing. The
  verdict of row subeye_width at ss turns on the draw: one of 16 starts gave 0.131 UI with the quick training.
  Not done, for a decision:
  - the bench could start the model's steps at a fixed word (for example the next multiple of 254 words after
    reset: 127 PRBS7 words, two-word noise blocks) and number the noise blocks from there, so that a latency change
    on the bus leaves the draw alone;
  - the training that the bench runs could use the registers' reset lengths, which held the DAC codes (at 2.4
    times the words);
  - the width could be judged at the neighbouring delay codes too, since the delay code stays a draw between 35
    and 36 at ss.
- The trace patch, its driver scripts and the traces were kept outside the project and are not committed (a trace is
  run output); the figures above are read from them.
