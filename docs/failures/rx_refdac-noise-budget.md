# rx_refdac: an output capacitor cut for the lane's run-in, not set by the DAC's noise budget

## What was seen
rx_refdac's output capacitors had been cut from 30 fF to 12 fF so that the lane's drift check on v(xrx.r1hn) passed
(docs/failures/rx_refdac-settling-kickback.md): a bench's run-in had set a design value. At 61 kohm, 12 fF (about
14.4 fF on each output with the corner's spread and the slicer's reference gate at ss) carries kT/C noise of
0.854 mV rms on a threshold p - n at ss_0p665V_100C (the blocks bench's .noise, docs/failures/subeye-width-slicer-
noise.md), against the 1 mV rms of input noise that the model assumes for everything at a decision. The slicer bench
(benches/rx_slicer.sp, benches/make_rx_slicer.py) and the mismatch bench's coarse and locating ramps
(mismatch/search.py) still drove the slicers' references from the first scaling's source, 36 kohm / 30 fF.

## Cause
No budget stood behind Co: its size came from the time that the lane's run-in leaves for the slicers' kickback to
settle, a property of the bench's start, not of the DAC. In the lane the receiver starts from its operating point
with the slicers' clocks held (docs/failures/lane-operating-point.md); once they run, the charge that each slicer's
reference gates hold on average differs from the held state's, and both outputs of every threshold step alike. In a
run of the lane's deck at tt_0p70V_25C (the work tree after 63f6916 with Co = 82 fF, the codes of the last
`signoff sim lane` at tt: driver 18 19 18 20 23, trim 9, DAC 35/61/87, delay 18; 8 words, /tmp, not kept) the
step was +1.2 to +1.5 mV on phases 0 and 1 by 0.9 ns (their clocks start after the reset falls at 528 ps); phases 2
and 3 stepped +2.4 to +2.8 mV at t = 0 (the clock path's operating point holds their clocks high, the receiver's
held them low) and came to about +1.2 mV once the clocks ran. From 1.14 ns on every DAC node fell as one
exponential of 5.07 ns (R_out C_out: 60.7 kohm x 82.6 fF = 5.0 ns), so left alone it would still sit about
0.26 mV high when the compared window opens at symbol 128 (about 9.9 ns).

## Fix
1. Co from the noise budget (cells/rx_refdac.sp): the DAC takes at most a third of the model's 1 mV, 0.333 mV rms
   on p - n at every corner, at that corner's temperature and spread: 2 kT / C <= (0.333 mV)^2 needs 92.7 fF at
   100 C (ss, Co x 1.15) and 67.9 fF at 0 C (ff, Co x 0.85). Co = 82 fF. benches/rx_refdac.sp now prints the
   noise (.noise of v(rmp, rmn) integrated from 1 kHz to 100 GHz at codes 0, 64 and 127, the largest:
   noise_rms_mv), the output's resistance and capacitance (.ac of a current into rmp: r_out_kohm, c_out_ff), the
   kT/C noise of that capacitance (kt_c_noise_mv) and their time constant (tau_out_ns). `signoff sim rx_refdac` of
   the work tree after 63f6916, 2026-12-23:

   | corner | noise_rms_mv | kt_c_noise_mv | r_out_kohm | c_out_ff | tau_out_ns | settle_1mv_ns (full scale) |
   |---|---|---|---|---|---|---|
   | tt_0p70V_25C | 0.316 | 0.316 | 60.69 | 82.61 | 5.01 | 30.3 (4.67 with 12 fF) |
   | ss_0p665V_100C | 0.330 | 0.330 | 69.80 | 94.85 | 6.62 | 39.7 (6.04) |
   | ff_0p735V_0C | 0.327 | 0.327 | 51.58 | 70.40 | 3.63 | 22.2 (3.47) |

   The step, range, common mode and current are those of 12 fF (a capacitor moves no operating point).
2. The lane starts with its references settled (lane/deck.py KICK_T_STOP, kick_offsets; lane/run_lane.py
   _run_segment). After the two parts' operating points, a start-up stage runs the lane's own deck from them for
   1.6 ns (the clocks' first cycles, writing the 24 DAC nodes alone), takes each DAC node's T1.75 average at its
   end less the operating point, carries it back to t = 0 with the DAC's output time constant (dac_output_tau: the
   Thevenin resistance of the cell's ladder and the capacitance on its output, from the netlist at the corner's
   rscale, cscale and wload) and starts the lane's transient with each DAC output lower by that much. Each node is
   linear in its start, so the offset that relaxes from t = 0 and the kickback's step cancel once the kickback has
   happened. In the run above with the stage (the same 8 words), every DAC node's T1.75 average sat within
   0.015 mV of its operating point from 1.14 ns to the run's end (5.7 ns), against +1.46 mV at 1.14 ns and
   +0.59 mV at 5.7 ns without it; the stage cost 59.6 CPU s (its 1.6 ns hold the TX slice's power-up), counted in
   the lane's cpu_start_s and cpu_s. The same 8 words at ss_0p665V_100C (the driver codes 26 24 26 27 24, trim 13
   and delay 36 of the ss runs in docs/failures/lane-segments-history.md, the DAC codes as at tt): the stage put
   0.9 to 1.3 mV on the nodes (tau 6.59 ns) for 50.8 CPU s, and every node sat within 0.016 mV of its operating
   point from 1.43 ns on. The drift check (analyse.drift, 0.5 mV over the compared window) is unchanged; the lane
   prints cpu_start_kick_s, start_dac_tau_ns and start_dac_kick_worst_mv beside it.
   The whole bench, `signoff sim signoff/ipamdqslice.toml lane --corner tt_0p70V_25C` (63f6916 with this change's
   files alone, in a clone under /tmp, 2026-12-23, IPAM_JOBS=1; the shared work tree's lane stopped that day in the
   model's parameters on another part's unfinished slicer trim): trained codes driver 18 19 18 20 23, trim 9, DAC
   37/61/86, 37/62/86, 36/61/86, 37/62/86, delay 16; 128 symbols (128 to 255), 0 errors, worst sub-eye 44.86 mV
   (46.86 / 44.86 / 48.84), the model's width 0.2748 UI, its height agreement 7.04 % and width agreement 7.90 %;
   drift_worst_mv 0.131 (v(ibias)), drift_dac_worst_mv 0.0052 (without the stage, the 8-word run's exponential
   puts the DAC nodes about 0.26 mV high at the window's start and 0.04 mV at its end: a drift of about 0.22 mV;
   extrapolated, not run); start_dac_kick_worst_mv 1.85, start_dac_tau_ns 4.98. CPU: the
   lane 809.2 s in all (528 bits, 1.53 s a bit), of which the start 78.1 s and its stage 66.2 s: the stage adds
   about 9 % to the lane's transient at tt (20.4 ns of transient against its 1.6 ns, which hold the TX slice's
   power-up); at ss, 50.8 CPU s against a transient of 30.1 ns, an estimate of 4 to 6 % (not run there whole).
3. The mismatch bench's coarse and locating ramps take their bench references through the DAC's own output
   impedance (mismatch/search.py R_SRC_REF, C_REF: {60.7k*rscale} and {82f*cscale+0.15f*wload}, the cell's
   output resistance by the .ac above and its Co with the output's wire; the slicer's reference gate is the
   slicer's own). The slicer bench (benches/make_rx_slicer.py, benches/rx_slicer.sp) should take the same.

## What it costs
The adaptation's steps (one to four codes, 3.3 to 13 mV) now settle to 1 mV in 6 to 13 ns at tt, five to eleven
word clocks. The threshold engine (rtl/thr_adapt.sv) moves a code when its integrator reaches k = 4 votes, with up
to four votes a word, so while it tracks a median its code can run ahead of the DAC's output; it takes the final
code as the mean over the last 64 words of each tracking phase. The model that the logic trains on has no DAC
dynamics, so this is not seen in any figure yet: not checked here.
