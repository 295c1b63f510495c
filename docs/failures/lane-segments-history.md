# The lane in two segments read its worst sub-eye 1.1 to 1.9 mV higher than one run over the same symbols

## What was seen
To halve the lane's wall time, lane/run_lane.py sends the PRBS7 stream as segments side by side, each a whole lane
run with its own start-up: words 0..21 and words 16..36, each symbol compared once (lane/analyse.py
evaluate_segments). At tt_0p70V_25C, with the codes of a `blocks` run of 89d1d83 at that corner (driver 18 19 18
20 23, trim 9, DAC 35/61-62/87, delay 18; transistors, /tmp scratch runs of lane/run_lane.py), both ways compared
the same 257 stream symbols (31 to 287), with 0 errors:

| | low / mid / high sub-eye at the instant | CPU s | wall s |
|---|---|---|---|
| one run, 37 words (592 bits) | 45.36 / 42.32 / 48.52 mV | 1686 | 1656 |
| two segments, 22 + 21 words (688 bits) | 45.63 / 43.44 / 48.61 mV | 2130 | 1074 |

The first segment's samples equal the one run's to 0.04 mV (symbols 31 to 167: the same circuit and sources up to
there). The second segment's (symbols 168 to 287) differ from the one run's by +0.56 mV on average, 0.71 mV rms,
1.72 mV at most. Each window's own sub-eyes agree (mid: 43.27 mV in the one run's symbols 168 to 230, 43.48 in the
segment's), but pooled, the one run's two windows sit about 0.5 mV apart and its worst mid sub-eye is 1.1 mV
lower. The model, evaluated the same two ways (model/report.py compare_lane), moves the same way by 0.47 mV (mid
45.90 against 46.37 mV; the height agreement 8.4 % against 6.7 %).

At ss_0p665V_100C the same first cut (`signoff sim signoff/ipamdqslice.toml lane --corner ss_0p665V_100C` of this
change's work tree, codes 26 24 26 27 24, trim 13, delay 36 as in CI's run of ffa50dd) read 44.8 mV against the one
run's 42.9 mV of that CI run: 1.9 mV (4.4 %) kinder.

## Cause
A segment's compared symbols start 31 symbols after its own start, where the second segment's history before its
first symbol is the run's start (the TX under reset, the receiver at its operating point), not the stream's 128
earlier symbols. The receiver's response has a slow tail (the model's edges are continued to 128 UI): symbols
within about 100 UI of a run's start carry that start. In one run the first window carries it and the second does
not, so the pooled eye mixes two regimes; in two segments both windows carry it. The bias nodes do not drift (the
DAC outputs, vref, the CTLE's bias and reference gate move less than 0.09 mV over the run), so it is the signal's
history, of which the model holds part (0.47 of the 1.1 mV).

## Fix
The second segment starts earlier, so that its first compared symbol has more of the stream before it in its own
run. Runs of lane/run_lane.py at tt_0p70V_25C with the same codes, each a single segment from word 8 or 12 to word
36, against the one run, over stream symbols 168 to 287 (and pooled with the first segment's 31 to 167):

| second segment from word | its history before symbol 168 | samples less the one run's: mean / rms / worst | pooled low / mid / high |
|---|---|---|---|
| 16 (the first cut) | 40 symbols | +0.56 / 0.71 / 1.72 mV | 45.63 / 43.44 / 48.61 mV |
| 12 | 72 | +0.27 / 0.36 / 0.95 mV | 45.54 / 42.90 / 48.61 mV |
| 8 | 104 | +0.10 / 0.13 / 0.34 mV | 45.43 / 42.53 / 48.55 mV |
| one run | 168 | 0 | 45.36 / 42.32 / 48.52 mV |

lane/run_lane.py PERIODS_TWO is now words 0..25 and 11..36: the second segment compares stream symbols 200 to 287,
its first 112 symbols after its own start (HISTORY_MIN = 104, tested by segment_plan). The pooled worst sub-eye is
then within about 0.2 mV of one run's (0.21 mV kinder at 104 symbols of history, at tt). It costs 52 words
against 37 (about 40 % more CPU at the slow corner) for 26 words of wall. The model is compared with each
segment's own pattern and start (model/report.py pattern_at_instants, firsts), so the agreement rows compare
like with like. Two segments run at the slow corner only, where the sub-eye height row binds; the other corners
run one period in one run of 22 words.

## What stays open
Neither way is the lane's steady state: its first 100 or so compared symbols carry the run's start in one run as in
segments. A run-in that covers the receiver's slow tail before the first compared symbol would measure it, at
about 13 more words a run; not done.

## Since
The slow corner's two periods run as one run of 37 words again (lane/run_lane.py PERIODS_TWO, commit 47718b9): CI is
bound by its CPU on a machine of two cores, where the segments' 52 words cost about 8.5 CPU minutes more than the one
run's 37, not by the lane's wall. `signoff sim lane --corner ss_0p665V_100C` of 47718b9's work tree (its training
found the codes of CI's run of a0d68a5: driver 26 24 26 27 24, trim 13, delay 36) against that CI run's two
segments: 257 symbols, 0 errors and the worst sub-eye 42.894 mV both ways (it lies in the first segment's symbols,
where the segment and the one run are the same run), the low sub-eye 45.3123 -> 45.1831 mV, the model's width
agreement 14.4773 -> 14.4531 %, its height agreement 13.3762 % both ways (transistors, schematic;
docs/failures/ci-cpu-budget.md).
