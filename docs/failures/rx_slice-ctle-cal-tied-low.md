# The slicers' offset trim on the live line: rx_ctle's cal tied to vss in rx_slice

## What was seen
- A run outside the project's benches (the logic, NDQ = 8, every register at its reset value, in Icarus around a
  receive model fitted to the transistor lane of each corner, with 2.6 mV rms of noise at a decision and the logic's
  ctle_cal unconnected, as rx_slice had it) put the slicers' trim codes anywhere from 13 to 38 at tt_0p70V_25C and
  ff_0p735V_0C; the first delay sweep then found no error-free window, and training ended in state 6 (fail step 3,
  fail code 2) at tt_0p70V_25C, ff_0p735V_0C and ff_0p735V_100C. The transistor lane at the codes that this
  failed training left had 10, 17 and 16 symbol errors in 160 at those corners.
- Bench rx_slice_cal (benches/rx_slice_cal.sp: the transistor rx_slice with every DAC at the cal code 64, every
  slicer at the trim's start code 32, the bench's ctle_cal high, a steady level on the line; signoff sim of commit
  eca0140, 2026-12-24) read the slicers' input at +39.05 / +50.82 / +25.23 mV at tt / ss / ff, the same as with
  ctle_cal low: the CTLE's output at the line's level, not its offset.
- The project's benches had passed: the training runs only on the model, whose CTLE obeyed ctle_cal
  (Link.sample_cal gave every slicer the CTLE's own offset), and the transistor lane only ever took the codes that
  the model's training found.

## Cause
1. lane/rx_slice.sp (written by lane/make_parents.py) tied rx_ctle's cal to vss and had no port for it, so the
   logic's ctle_cal reached no CTLE. docs/interfaces.md said so ("tied to vss in every parent") and the test of
   rx_ctle's instances held it.
2. The logic sent PRBS7 during the trim, and with it the trim cannot work on these transistors even with cal
   joined. Design-work runs (rx_term at its design code, rx_ctle and channel_dq from a PAM4 PRBS7 source behind
   50 ohm, tt_0p70V_25C, 2 ps Gear, decks outside the project): over PRBS7 the CTLE's output was 68.4 mV rms with
   cal high against 72.9 mV with it low. The join is two transmission gates of about 5 kohm into the reference
   gate's 1 pF; the data reach the in-side gate through the attenuator's 78.75 fF (about 290 ohm at 7 GHz), so the
   join holds the two gates together only below a few MHz. On a symmetric PAM4 signal a successive approximation
   splits half and half anywhere inside the middle eye.
3. A steady line is not enough either. With the line held at one level and cal high, the join pulls the reference
   gate gr from its own 1 Mohm divider's value to the in-side gate's at that level (gi - gr 33 mV at level 2 at tt,
   cal low: bench rx_slice_cal of eca0140), and when cal falls gr goes back through its own divider, about 1 us: in
   the same design-work deck, held at level 2 and released into PRBS7, the CTLE's output averaged over a PRBS7
   period was -36.5 mV 20 ns after the release and -11.8 mV 0.9 us later, against -1.5 mV before the trim: a
   middle eye closed for the delay sweep that follows the trim. And right after cal rises the slicers' input starts
   from the line's level: a transient of bench rx_slice_cal's deck (level 1) put it 2.1 to 2.5 mV off zero at the
   three corners 8 words after cal rose, where the first trial's counting began: about a trim step.

## Fix
- rx_slice has the port cal (lane/make_parents.py, lane/rx_slice.sp), rx_ctle's cal, which the logic's
  ctle_cal[d] of that DQ drives; the lane's deck and the held levels' deck (blocks/sampled_levels.py) tie it low, as
  in mission mode (the circuit that they simulate is the one before: cal was on vss = 0 V there).
- The logic holds the line while it trims (rtl/dq_offs_trim.sv, rtl/dq_core.sv): every DQ sends HOLD_WORD
  (0xAAAAAAAA, every symbol level 1) through a run-in of 64 words with cal high and the whole search, then PRBS7
  again through a restore of 128 words with cal still high, and only then does cal fall. The trim takes 624 words
  at the registers' reset values (432 before), against its time-out of 1024.
- The logic bench's model gives the slicers the CTLE's own offset only while cal is high on a steady line (the
  symbols of the block and its history all one level), and the data as with cal low otherwise
  (verif/logic_bench.py).
- Bench rx_slice_cal, now with a transient from the operating point with cal low as the trim starts, and four of
  the project's rows at every corner: the slicers' input over the first trial's window after the run-in
  (cal_first_window_mv) and at the search's end (cal_input_mv), each within +-1 mV.

After the fix (the work tree that became the commit after eca0140, 2026-12-24):
- signoff sim rx_slice_cal (transistors, schematic): cal_first_window_mv -0.22 / -0.37 / -0.13 mV, cal_input_mv
  -0.08 / -0.05 / -0.09 mV at tt / ss / ff; line_level_mv -42.46 / -31.87 / -50.74 mV (the CTLE's output at the held
  level with cal low). Held at level 2, cal_input_mv read +0.11 / +0.23 / +0.05 mV: level 1 was kept.
- signoff sim logic: 0 failures in 12 cases; offset_trim's worst residual 2.95 mV over 8 DQs x 12 slicers in 632
  words (3.05 mV in 452 words before). The same bench with the new model and the logic as it was: offset_trim
  failed (worst residual 26.89 mV), so did offset_trim_beyond_range (fail 0, the slicer beyond the range at code 1)
  and mission_mode (fail step 3, code 2), as in the run above.
- The restore, in the design-work deck above with the logic's timing (run-in and search at level 1, then the
  restore), against the same deck without any trim: the CTLE's output over a PRBS7 period sat +5.91 mV off at the
  release and +1.26 mV off 1 us later at tt, -1.79 and -2.20 mV at ss (the largest, -4.40 mV, 0.1 us after the
  release): the join brings gr to the data's mean, which lies a few mV from vref's mapping, and gr then relaxes
  through its divider. Without the restore the release at level 2 left -36.5 mV (above). The first delay sweep, which needs
  one open code, runs on that residual; the adaptation after it ends microseconds later.
- make synth (NDQ = 8): a DQ (dq_lane) 9,106 cells against 8,962, the whole logic 82,077 against 80,547; the
  slowest setup path at the slow Liberty 79.4 ps of slack against 61.4 (docs/logic.md). The hold written as an if
  ahead of the transmit case gave 9,111 a DQ; as a mask after it (kept) the same logic in a synthesis of dq_core
  alone took 29 cells more than before instead of 147.
- The stock flow (bench flow in CI's run of 51b011f, a clean clone, 8 cores): the top missed its slow corner after
  routing, -47.5 ps of setup slack (tns -188.7 ps) on the paths from each DQ's block to its output ctle_cal (the
  block's clock-to-output 560 ps, against at most 448 for every other output of the block): the trim engine's cal
  flop drove the DAC registers' change to and from the cal code and the port together, through two buffers to 33
  loads. ctle_cal now leaves each DQ from a flop of its own, a word after the engine's cal (rtl/dq_core.sv); the
  lag falls inside the run-in at the start and after the restore at the end.

CI's run of de40dd0 (a clean clone, 8 cores, 2026-12-24; transistors for the lane and rx_slice_cal, the logic on the
model for the training): SIGNOFF OPEN with only the project's row ctle_dc_rlm pending; bench rx_slice_cal's figures
as above at every corner; the training passed at every corner with trim codes 31 at tt and ss and 30 at ff; the lane
at those codes 0 symbol errors in 128 / 267 / 128 symbols at tt / ss / ff (528 / 800 / 528 bits simulated).
Against CI's run of 8c47ef0 the training moved the delay code at ss by one (45, against 46) and left every slicer at
tt on trim code 31 (phase 0's mid at 30 before); the lane's worst sub-eye at ss rose from 46.1 to 48.5 mV, and the
model's height error there from 7.7 to 9.1 %.

Left open: a join strong enough to hold the gates against data would need well under 10 ohm at 7 GHz on the
in-side gate; the gr relaxation after the release is a property of the reference gate's 1 us divider, which the
CTLE's supply rejection relies on (cells/rx_ctle.sp).
