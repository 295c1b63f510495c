# rx_slicer: an offset the references had to carry, and the trim that now carries it

## What was seen
The mismatch bench (delvtrand = N(0,1) * 15 mV / sqrt(nfin) on every device, ss_0p665V_100C, 240 slicers) gave
rx_slicer an input-referred offset of 21.7 mV sigma, worst 62 mV (CI's run of bef878d), the cross-coupled pairs
holding about 80 % of the variance (offset per volt of delvtrand: inputs 1.0, PMOS latch 1.85, NMOS latch 0.70 in
the unit runs of docs/failures/mismatch-dac-range.md). With no trim in the slicer, rx_refdac was widened to
+-200 mV to take the offsets on top of the thresholds, which drives a slicer's reference pair beyond about 120 mV,
where its threshold no longer follows the reference linearly, and sets the DAC's step at 6.3 mV.

## Cause
The slicer had no offset trim: every millivolt of its offset was the DAC's to cover. Its own sizes (input pairs 8
fins, PMOS latch 4, NMOS latch 2) left the latch pairs, through their small integrating nodes, most of the offset.

## Fix
A 6-bit capacitive offset trim on the integrating nodes xa, xb (ports tr0..tr5, offset binary, code 32 is zero
trim), and larger latch pairs (PMOS 12 fins, NMOS 6). cells/rx_slicer.sp's header gives the topology, the sizes
and the figures of benches/rx_slicer.sp at each corner; the offset sigma that the new sizes predict is
mismatch/draw.py's SENSITIVITY with 15 mV / sqrt(nfin).

Attempts on the way (scratch decks of this change, not kept; flip points at trim codes with the references equal):
1. PMOS varactors (gate on xa / xb, source and drain on the bit's line, the complement from a 1-fin inverter in
   the cell, unit 1 fin, a bit's varactor 2^k fins on each side): the flips at tt went -34.6 (code 0), 6.9 (16),
   52.3 (31), 32.7 (32), 69.6 (48), 121.2 mV (63), not monotonic at 31 to 32 and 33 mV off at mid-code. The
   channel charge of an on varactor (3.2 fF for bit 5) has to come through its line, and a 1-fin inverter cannot
   bring it in the 10 to 20 ps of the integration, while the ideal bench lines of the other side could: a MOS
   capacitor whose channel is its line needs lines stiffer than a logic output.
2. Ideal capacitors (written with cscale) from xa / xb to a node that an NMOS switch (gate tr_k, or its
   complement) ties to vss, capacitor 2^k x 40 aF and switch 2^k fins: monotonic, but a mid-code step of 8 mV
   against 2.65 mV a code elsewhere (tt), since the small switches' junctions (and later each switch node's
   0.15 fF of wire) in series with their capacitors take more of the small bits' swing than of the large ones';
   2^k unit switches of 1 fin (m = 2^k) made the ratio exact but cut the range to +-42 mV. Input pairs of 24 fins,
   as the review's resizing had them, worked with it (+-106 mV at ss, 3.4 mV a code), but load the CTLE with three
   times the gate (twelve slicers' 288 fins on each output, against 96), which the sub-eye rows read.
3. The kept one: attempt 2's structure with each bit's capacitor set so that its weight near mid-code is 2^k
   steps (66, 101, 163, 278, 432, 858 aF, the switches 1 to 32 fins), a half-step pair (80 aF, switched on on
   side A, off on side B) that puts zero trim at code 32, and the input pairs kept at 8 fins.

benches/rx_slicer.sp on the kept cell (signoff sim rx_slicer of the work tree after 63f6916, 2026-12-23):

| figure | tt_0p70V_25C | ss_0p665V_100C | ff_0p735V_0C |
|---|---|---|---|
| trim step, least squares over codes 0, 16, 31, 32, 48, 63 (mV a code) | 2.49 | 3.05 | 2.07 |
| worst deviation from that line (mV) | 1.14 | 1.62 | 1.75 |
| flip at code 0 / 63 (mV) | -80.6 / +76.6 | -98.6 / +94.6 | -66.6 / +63.6 |
| offset at code 32 (mV) | 0.7 | 0.3 | 1.1 |
| clock-to-q (ps; the cell before) | 44.9 (39.8) | 60.7 (52.6) | 35.7 (32.4) |
| energy a decision (fJ; the cell before) | 6.76 (4.86) | 6.21 (4.20) | 7.85 (5.71) |

The blocks bench's slicer part on the kept cell (signoff sim blocks of the work tree after 63f6916, ss_0p665V_100C,
2026-12-23): input-referred noise 2.45 mV rms (window 17.6 ps) against 3.78 mV (10.0 ps) before: the trim's
capacitance lengthens the integration. Its fine bins had to widen from +-10 to +-16 ps (blocks/slicer.py
NOISE_FINE_HALF_S): with +-10 ps the wide bins held 18.3 % of the window and the part stopped.

What it does not meet:
- The range at ff_0p735V_0C (-66.6 to +63.6 mV) and the top of it at tt (+76.6 mV) are short of the +-80 mV aimed
  at. The trim's capacitors are ideal and scale with cscale (the specification's spread of ideal capacitors, 0.85
  at ff), and the pairs' current rises there, so the step falls from 3.05 mV at ss to 2.07 at ff; sizing for
  +-80 mV at ff would give about 3.8 mV a code at ss. The raw offset to cover is about the same at each corner
  (13.5 mV sigma predicted at ss), so +-64 mV is still about 4.7 sigma; the mismatch bench, which runs at ss, does
  not judge ff.
- The half-step pair is tuned at ss: code 32 leaves 0.3 to 1.1 mV of offset at the corners, and the bench's
  sensitivity figure (pairs of +-m about zero) reads that offset (0.5, 1, 2 mV at ss, tt, ff), not the slicer's
  resolution.
