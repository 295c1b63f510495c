# Threshold adaptation at the delay register's reset code: the clock in the data's crossing

## What was seen
The `blocks` bench at ss_0p665V_100C (signoff sim, 2026-12-19, after clk_delay took MOS capacitor loads) ended
its training in the threshold step's time-out: the PRBS reference never locked, only the mid codes moved (31 to
29..30), and the model's worst-case sub-eye heights at delay code 32, where adaptation ran, were -163 to -169 mV
(the sampling instant in the data's crossing). The mismatch bench, which ran adaptation at code 32 too, stopped on
the same time-out at its first seed. At tt and ff the eye was open at code 32 and training passed.

## Cause
The sequencer ran threshold adaptation before the delay sweep, at the delay register's reset code (32). Which
part of the UI code 32 puts the clock at depends on the clock path's delay at that corner (367 ps at code 0 at ss,
469 ps at tt) and moved with the new delay line; adaptation tracks the levels with the slicers themselves and
needs an open eye, so at a corner whose code 32 falls in the crossing it can not start.

## Fix
rtl/ipam_seq.sv: when both adaptation and the sweep are enabled, a first delay sweep runs on the DACs' start codes
(the nominal thresholds, -83 / -3 / +83 mV) and places the clock in the widest error-free window; adaptation runs
there; the second sweep centres the clock on the adapted thresholds. The mismatch bench holds the delay code that
the logic's training finds on the nominal model of its corner.
