# rx_ctle: supply ripple reached one gate and not the other

## What was seen
The supply-rejection case of benches/rx_ctle.sp (10 mV sine on vdd through 0.2 ohm, pad held at vdd/12, vdd/4
and 5 vdd/12) gave about 2 mV of differential output ripple at 100 MHz and 1 GHz and 4 mV at 3.5 GHz on the
cell whose ref gate gr had only 1 pF to vss: 14.0 / 12.6 / 8.0 dB of supply rejection at tt_0p70V_25C
(13.8 / 12.4 / 7.8 dB at ss_0p665V_100C, 14.3 / 13.4 / 9.5 dB at ff_0p735V_0C). Transistors, schematic.

## Cause
The in gate gi has a compensated divider to in, vss and vdd, so 0.171 of a supply ripple reaches it at every
frequency (Ra3 at low frequency, Ca3 at high). The ref gate gr had the same resistors at 50 times the value but
only a capacitor to vss: above 160 kHz (1 Mohm x 1 pF) gr stayed still while gi moved, and the 1.7 mV between
them went through the pair as signal.

A first fix that copied the in side's proportions (600 fF from vref, 224 fF to vss, 171 fF to vdd) helped
little: 14.3 / 14.3 / 10.2 dB at tt. vref is not an AC ground: the receiver's ratio ladder has 7.5 kohm and
200 fF (lane/rx_slice.sp), and it carries vdd/4 of the ripple itself up to about 100 MHz, so the capacitor to
vref made a divider with the ladder's own capacitor and gave gr the wrong share of the supply.

## Fix
gr gets 171 fF to vdd and 824 fF to vss (with the 5 fF of Nm2's gate, 1 pF, of which the vdd share is 0.171,
the ratio that Ra3 and Rb3 give) and no capacitor to vref. The supply then reaches both gates by the same 0.171
at every frequency, and vref reaches gr only below 160 kHz, which filters the ladder's ripple too. The DC mapping
is unchanged. Supply rejection 30.2 / 28.4 / 22.3 dB at tt, 29.9 / 27.3 / 21.9 dB at ss, 39.9 / 33.4 / 25.6 dB at
ff; gain and peaking the same as before to 0.04 dB up to 7 GHz. The rejection that is left is worst at the pad
at 5 vdd/12, where the in-side tail has the least headroom; at 100 MHz about half of it comes from the
termination, whose gate is on the same vdd.

The bench's vref ladder had 1 pF where the receiver parent has 200 fF; it now has 200 fF, as the parent.
