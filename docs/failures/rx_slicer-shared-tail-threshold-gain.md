# rx_slicer: threshold scaled by the reference common mode with a shared tail

## What was seen
With one 12-fin tail feeding both input pairs, benches/rx_slicer.sp's second slicer (refp - refn = +80 mV) flipped
at 86 mV at tt_0p70V_25C, 99 mV at ss_0p665V_100C and 74 mV at ff_0p735V_0C; sweeping the reference CM alone at tt
moved it from above 90 mV (ref CM 120 mV) to 76 mV (ref CM 160 mV). Offset at zero threshold stayed 0.

## Cause
The references come from rx_refdac at 0.2 vdd, the signal from the CTLE at about 0.141 V * rscale; with a shared
tail a common-mode difference between the two pairs moves tail current from one pair to the other, so the
reference pair's transconductance, and with it the effective threshold, changes by the ratio of the two.
Kickback settling differently on the 1 kohm signal nodes and on the 36 kohm reference nodes added a few per cent.

## Fix
Split tails (Ntl for the signal pair, Ntr for the reference pair, 6 fins each): each pair's current is set by its
own tail. benches/rx_slicer.sp: 80, 78 and 84 mV for the 80 mV reference at tt, ss and ff.
