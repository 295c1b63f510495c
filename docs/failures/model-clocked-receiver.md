# The model's edges against the lane's own circuit: the clocked slicers' kick-back, and the pattern's timing

## What was seen
CI's run of 0acd8df, read against the lane's CTLE output at the lane's own instants, put the model's data 4.75 ps
late at tt_0p70V_25C (5.75 at ss, 4.0 at ff) and off by 4.3 mV rms a symbol at tt, by level from -5.7 mV (level 0)
to +2.1 mV (level 3). The edge deck (blocks/tx_edges.py) drives tx_ser4to1 from bench data and loads the CTLE with
a static replica of the slicers' gates, so the likely causes were the missing TX slice and the unclocked receiver.

The study (the codes and run folder of CI's run of bef878d at tt_0p70V_25C; schematic; the scripts were not kept):
1. **The lane's own circuit on the edge run's levels.** lane/deck.py's circuit (tx_slice with tx_ser2to1,
   tx_therm_enc, tx_ser4to1 and tx_driver through tx_clkbuf; the forwarded-clock path at the trained code; the
   receiver with its clocked slicers) sending the edge plan's 216 symbols (27 words, 706 CPU s). The transitions'
   mid crossings came within -1.4 to +1.4 ps of the edge deck's (mean -0.5 ps; the first, 4.3 ps early, sat in the
   run's start). On this sequence the CI model, with its levels moved as in 2, met the lane's circuit at the lane's
   instants within 1.25 mV rms, with its best time shift +1 ps; the data delays by the lane's own method were 314
   and 315 ps. So the TX slice's missing parts and the receiver's load move the edges' timing by about half a
   picosecond, not five.
2. **The clocked slicers' kick-back.** In that run the held levels ripple by 8 mV peak to peak at levels 0 and 3
   (2.5 mV at 1 and 2) at the 14 GHz of the four phases, and at the slicers' instants they sit off the model's
   levels. Measured alone (blocks/sampled_levels.py: the real receiver clocked by bench phase clocks, each level
   held): +5.72, +2.07, -1.81, -6.03 mV at levels 0..3 at tt (ss +3.33 / +1.21 / -1.13 / -3.74, ff +7.30 / +2.55 /
   -2.46 / -7.64; the lane benches of this change). Moving the CI model's levels by the figures of 1 (+4.5, +2.7,
   -1.4, -4.7 mV at the ends of the holds) took its rms error on the lane's PRBS7 at tt from 4.31 to 3.14 mV; its
   data delay stayed 5.0 ps late, and with a time shift of +4.75 ps its error would be 2.09 mV.
3. **The pattern.** The lane's own circuit on the edge plan agrees with the model in time (1), the lane's PRBS7
   does not: the multiple-edge responses come from transitions after long holds, and those are late ones. At the
   lane's near-end pad in CI's PRBS7 run at tt, transitions whose two symbols before are equal cross the mid-level
   84.8 ps (rises) and 82.7 ps (falls) after their launch when the symbol 4 UI before had the same level as the one
   before the transition (as after every hold of the edge run: 83.8 ps there), and 81.8 / 80.7 ps when it had
   another (9 and 13 transitions): 2 to 3 ps of pattern memory in the serialiser, whose stacks' inner nodes float
   with the level of four UIs before (tx_ser4to1).

## Cause
Two effects, neither the edge deck's missing TX parts: the slicers' kick-back compresses the levels that the
slicers sample by about 5 % (a level-dependent shift), and tx_ser4to1's pattern memory makes PRBS7 transitions 2 to
3 ps earlier at the pad than the held ones from which the edges are taken, which no pairwise edge model can carry.

## Fix
The held levels as the slicers see them are part of the model (blocks/sampled_levels.py, about 170 CPU s a corner,
run beside the other block benches; docs/model.md); the model's edges and levels follow them. The lane's own
circuit as the edge run (1) was not made the bench's: it moved the timing by half a picosecond for about 1100 CPU
s a corner with the 128 symbols of settled start that such a run needs (a third more than the lane's own run at
tt), where CI is at its CPU ceiling. The serialiser's pattern memory is the TX's to remove (a serialiser without
floating stack nodes); until then the model's data timing against the lane's stays a few picoseconds late, as the
lane bench prints (model_data_delay_minus_lane_ps).
