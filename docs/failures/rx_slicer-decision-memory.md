# rx_slicer: a threshold that remembers the last decision

## What was seen
A review of rx_slicer (PMOS-input StrongARM, output inverters into a NAND SR latch) found its threshold moved by
about +-0.5 mV towards the opposite of the previous decision: stiff references changed nothing, and the output NAND
latch replaced by stateless loads removed it. benches/rx_slicer.sp turned it into a hysteresis of -0.8 mV, and the
sensitivity pattern of alternating pairs is the one that this memory favours. Scratch decks of this change (the
slicer after -20 mV and after +20 mV, then a staircase of 0.02 mV steps, tt_0p70V_25C, references through 0.01
ohm) put the two thresholds 0.36 mV apart (-0.19 and +0.17 mV) for the cell as it was.

## Cause
In the NAND latch the NMOS gated by the buffer output (san, sbn) sat on top of the stack (drain on q), its source
on the inner node nq, whose voltage is the latch's state: with q = 0 the lower NMOS (gate qb = 1) holds nq at 0 V
and the upper one is on with its channel at 0 V; with q = 1 the lower one is off and nq floats up towards
vdd - Vt, so the upper device is nearly off. Its gate capacitance, the load of san (sbn) during reset, thus
depended on the previous decision. When oa and ob rise together at the start of a decision, the buffers begin to
switch and san, sbn fall at rates set by those loads; through the buffers' gate-drain capacitance the difference
reaches oa, ob as a differential kick, a threshold shift of the sign of the previous decision.

## Fix
The NAND's NMOS stack reordered: the device gated by san (sbn) at vss, the one gated by q (qb) at the output. In
reset san and sbn are high and that device is on with both ends at 0 V whatever the state (the upper device
either conducts to q = 0 or is off above a node held at 0 V), so the buffers' load no longer depends on the
latch: a state-independent stage between oa/ob and the latch at no cost in delay. Two other stages were tried
in the same scratch decks and gave the same result at more delay: two inverters into a NOR latch (threshold
shift 0.04 mV, the resolution; clock-to-q +5.5 ps at tt, +6.8 at ss) and three inverters into the NAND latch
(0.04 mV; +8.6 ps at tt, +11 at ss). The reordered stack: 0.04 mV at tt (resolution), -0.005 mV at ss with
stiff references, 0.055 mV at ss through 61 kohm and 12 fF, clock-to-q +1.6 ps at tt.

What remains is the references' own memory: each decision kicks the reference gates by an amount that depends on
which side wins, and the DAC's output impedance holds it for its time constant, so a slicer whose decisions run
one way sees its references moved. benches/rx_slicer.sp prints it (memory_shift_mv: the threshold after a +20 mV
decision less the threshold after a -20 mV decision, the references through the DAC's output impedance, 60.7 kohm
and 82 fF). On the cell with its offset trim (signoff sim rx_slicer of the work tree after 63f6916, 2026-12-23):
memory_shift_mv 0 at tt_0p70V_25C, ss_0p665V_100C and ff_0p735V_0C (both thresholds on the same point of the
0.04 mV grid: 0.7, 0.26 and 1.1 mV), hysteresis_mv 0 at each (0.2 mV ramps; up flip less down flip less a step).
An earlier form of the deck and cell (24-fin input pairs, 12 fF reference capacitors, the trim lines of all ten
slicers shared through one 5 kohm) gave 0.12 mV at tt: shared lines carry one slicer's kick to another, so the
bench now gives each slicer its own six lines.
