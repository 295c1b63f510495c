# rx_ctle: DC RLM short of 0.98 at the slow corner

## What was seen
A review of rx_ctle at ss_0p665V_100C found that over the pad's range the in-side tail's source-drain fell from
245 to 106 mV, its current by 13 %, and the output common mode moved by 25 mV; the CTLE's own DC levels (the pad
held at 0, vdd/6, vdd/3, vdd/2, benches/rx_ctle.sp) gave RLM 0.970, the bottom step about 4.5 % short, which costs
the low sub-eye. The bench on the cell of 63f6916 gives RLM 0.968 at ss, levels -112.1 / -38.5 / +38.7 /
+115.9 mV (steps 73.6 / 77.2 / 77.3 mV), the input device 194 mV of source-drain at pad = 0 and the in-side tail
105 mV at pad = vdd/2; 0.984 at tt and 0.981 at ff.

## Cause
Both devices of the in-side half are short of room at 0.665 V and 100 C, where neither is a current source: the
kit's pmos_rvt at 0.8 uA a fin has gm/gds of only 12 / 20 / 31 at 0.15 / 0.2 / 0.3 V of source-drain, and a slvt
tail at 2.5 uA a fin gives 0.70 / 0.82 / 0.89 of its 0.365 V current at 0.1 / 0.15 / 0.2 V (single-device runs of
the kit's SS models at 100 C; two or three fins in series gained only 1 to 4 % at the same voltages).
- At pad = 0 the input device Nm1 carries its largest current with its source lowest and its drain (outn) highest:
  its output conductance (0.19 mS there against 0.09 mS at the middle, into the 1.15 kohm load) takes gain from the
  bottom step.
- Over the range the in-side tail's current falls, faster the higher the pad, which widens the top step.
The review's reading (the tail's loss compresses the bottom, so the lift can come down) is refuted by runs of the
first cut at ss: a lower lift made the bottom step shorter (lift 0.12 vdd: RLM 0.962; 0.08 vdd: 0.951, steps
70.0 / 75.3 / 75.7 mV). With ideal 150 uA tails the bottom step was still 2.9 % short (RLM 0.982), and with ideal
tails and a lift of 0.25 / 0.33 vdd RLM rose to 0.988 / 0.991: the input device's room at pad = 0 is what the
bottom step needs, and the tail's room is what a higher lift takes away.

## Attempts (design-work runs of benches/rx_ctle.sp on copies of the cell, at ss unless named)
1. Lower lift (the review's proposal): 0.12 vdd RLM 0.962, 0.08 vdd 0.951. Refuted.
2. Larger tails at a lower current density, mirror ratio kept (120 and 240 fins, Nb 16 and 32 fins): RLM 0.965 at
   the first cut's lift, 0.962 / 0.959 at a 0.22 vdd lift: the tails sourced 5 % more current from the same
   reference, the output CM rose and Nm1 lost room. pmos_sram input devices (40 mV more Vsg, like more lift):
   0.974.
3. Sweeps of the gate swing (0.4 to 0.6 of the pad), the lift (0.12 to 0.31 vdd), Rs (600 to 1200 ohm), the pair
   (192 to 576 fins), the tails (60 to 96 fins), Cs (110 to 240 fF), the output capacitor (0 or 1.2 fF), the
   pad's high-frequency share in the attenuator (1 to 1.2 times its DC share) and the scale of the whole half (1 to
   1.67 times the current at the same CM). RLM at ss reaches 0.99 with a small gate swing and a low Rs, but the
   gain then falls (to -4 to -5 dB) and the boost at 7 GHz with it (3.8 to 4.6 dB): RLM alone is no measure of the
   eye, whose smallest step in mV is what the low sub-eye sees.
4. A higher lift and a lower zero: gi = 0.55 in + 0.24 vdd, 384-fin pair, Rs 900, Cs 200f (zero at 0.9 GHz), no
   output capacitor. The CTLE bench: RLM 0.985 / 0.985 / 0.968 at tt / ss / ff, smallest step 86.7 / 81.2 /
   85.7 mV (first cut 80.6 / 73.6 / 81.4), DC gain -2.26 / -2.41 / -2.57 dB, peaking at 7 GHz 5.83 / 5.61 /
   5.36 dB. The blocks bench's edge measurement at ss (blocks/tx_edges.py, alone, with the codes of a blocks
   run) stopped on its own check: edge 0 -> 3 missed the linear tail by 2.08 mV rms over its window's last 4 UI
   (limit 1 mV; the first cut 0.62 mV), the slower recovery after the lower zero (with Cs = 134f and the pad's
   high-frequency share at 1.15: 1.23 mV, edge 3 -> 2). Not kept.
5. The transmission gate of the calibration switch, first one gate from gi to gr: on the first cut (no other
   change) the blocks bench's edges then missed the landing check at ss by 2.13 mV (8 fins a side; 1.18 mV at 2
   fins; 0.83 mV without the gate; the same gate with both ends on gi: 0.77 mV): the off gate coupled gi's signal
   into gr, whose 1 Mohm and 1 pF hold a charge for a microsecond. Two gates in series with their middle node held
   at vss while cal is low: 0.79 mV. Several variants of attempt 4 and of the fix below had failed the edge checks
   with the single gate too. The switch is kept in the cell in that form.
6. A redesign: gi = 0.5 in + 0.2 vdd (a smaller gate swing whose top is 14 mV lower and bottom
   19 mV higher at ss), the pair at 384 fins (0.4 uA a fin, for gm / I), Rs = 900 with Cs = 134f (the first cut's
   zero at 121 ps), the pad's share at high frequency 1.12 times its DC share (a 1 dB shelf from about 60 MHz),
   Nm1's gate load no longer subtracted from Ca2, no output capacitor, the switch of attempt 5.
   blocks/tx_edges.py's edge measurement alone at ss: worst tail misfit 0.41 mV, landing 0.80 mV (first cut 0.62 /
   0.83).

7. The redesign of attempt 6 in the slice with the rest of the receiver's changes (the trimmed slicer, the DAC's
   82 fF and narrower range): signoff sim blocks at ss_0p665V_100C on copies of the work tree after 63f6916 that
   differ only in rx_ctle gave a sub-eye width of
   - the redesign with the switch: 0.125 UI (high sub-eyes 0.125 to 0.162, middle 0.196 to 0.230 UI);
   - the redesign without the switch: 0.114 UI (worst p3 high; middle 0.181 to 0.237 UI);
   - the first cut without the switch: 0.174 UI (worst p3 high; high sub-eyes 0.174 to 0.200 UI);
   - the first cut with the switch: 0.160 UI (worst p3 high; high sub-eyes 0.160 to 0.196 UI).
   The redesign raises the 1e-12 height (20.1 mV against 17.7 to 18.0 mV) but narrows the upper sub-eyes in time,
   which the specification's width row (0.15 UI at ss) does not allow. Not kept.

## What the cell is now
The first cut (gi = 0.6 in + 0.171 vdd, 192-fin pair, Rs 1.1k, Cs 110f, Co 1.2f) with the calibration switch of
attempt 5. signoff sim rx_ctle of the work tree after 63f6916, 2026-12-23, tt / ss / ff: RLM 0.984 / 0.969 /
0.981, DC gain -2.96 / -3.14 / -3.20 dB, peaking at 7 GHz 6.04 / 5.72 / 5.48 dB; cells/rx_ctle.sp's header has
the rest. The CTLE's own DC RLM at ss stays short of 0.98 (0.969): listed in signoff/pending with these attempts.
What might close it without the width's cost: the redesign's DC mapping with the first cut's pair and zero (the
attempts above change several at once, so which part narrows the upper sub-eyes is not isolated), or a second,
PMOS-source-follower stage that takes the level shift out of the input pair's room.

## The switch's cost
signoff sim blocks at ss_0p665V_100C, each on a copy of 63f6916 with only the named rx_ctle changes (the work
tree's own blocks run then stopped on the slicer-noise check, `the wide bins hold 18.3 % of the window`, with the
first cut's CTLE too, 17.6 %, from rx_slicer work in progress in the same tree):
- 63f6916 as it is: subeye_width_ui = 0.154 (worst p3 high);
- the first cut with the calibration switch: 0.145 (worst p3 high; low sub-eyes 0.19 to 0.22 UI);
- the redesign with the switch: 0.144 (worst p3 high, its left margin 3.0 ps; low sub-eyes 0.22 to 0.26 UI).
With the work tree's slicer and DAC (attempt 7) the switch costs 0.014 UI at ss (0.174 to 0.160). Its off gate
from gr to cm (cm held at vss) leaks into gr's 1 Mohm and moves every level by about +1.0 mV at ss; whether that
offset or the gates' capacitance on gi costs the width is not tested. Not done: a switch that does not cost width
(a smaller or lower-leakage gate on the gr side, or cm held near gr's DC level), checked with the blocks bench at
ss.
