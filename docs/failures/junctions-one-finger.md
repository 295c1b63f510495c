# Junction areas drawn one finger a line closed the high sub-eye at ss

## What was seen
With junction terms on every transistor drawn as one finger a device line (the first rule of docs/interfaces.md,
Junction areas), the bench `blocks` at ss_0p665V_100C (signoff sim of the work tree after merge 2080840, the model
from edge responses, codes 26 24 26 27 24, trim 13, DAC 18 / 31 / 44, delay code 34) printed subeye_width = 0 UI:
the high slicer of phase 3 was closed at its trained instant and threshold (its estimated rate there above
1e-12), and every high slicer had under 3 ps of left margin (0.3, 0.85, 2.7 ps) against 6.6 to 8.7 ps on the
right. At one fixed threshold the widest high sub-eye was 0.140 UI and the contour's span 0.173 UI, so no
training of that threshold or instant could have met 0.15 UI. The same bench before the junction terms gave
0.162 UI (phase 3 high, 5.2 / 6.4 ps). At tt the rx_ctle bench showed 5.80 dB of peaking at 7 GHz (6.10 dB
before), its peak moved from 7.29 to 6.49 GHz, and the driver's pad capacitance rose from 13.3 to 25.4 fF.

## Cause
One finger a line puts the whole width of a wide device's drain on one strip with an open edge: the CTLE's
192-fin input pair had 5.25 um of drain sidewall on each output, about 2.6 fF, twice the 1.2 fF that places its
peak; the driver's 48- to 80-fin output stages and the termination's 360-fin switches loaded the pads the same
way. A layout draws such devices as fingers with the drains shared between them.

## Fix
The rule draws a line of more than 12 fins as fingers of at most 12 (ceil(nfin / 12)), drains inside, each strip
between two gates shared by two fingers (tools/junctions.py, docs/interfaces.md): the 192-fin drain has 8 strips
and 0.544 um of sidewall; lines of up to 12 fins are unchanged. The driver's pad capacitance is then 19.5 fF at
tt (signoff sim tx_driver). The figures of the rows are those of the sign-off run after this change.
