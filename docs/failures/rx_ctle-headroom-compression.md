# rx_ctle: lowest PAM4 level compressed by lack of headroom

## What was seen
A first cut with the pad driving the PMOS input gate directly (slvt input pair, slvt tails, resistor loads
to vss, output CM 0.09 to 0.13 V) gave a bottom level step (pad 0 to 117 mV) clearly smaller than the other two
in the rx_ctle bench's DC levels (pad at 0, 117, 233, 350 mV): RLM of the output levels 0.93 to 0.96 at
tt_0p70V_25C and 0.83 to 0.89 at ss_0p665V_100C over 40 to 80 input fins and 600 to 730 ohm loads. Raising the
loads for more swing made it worse.

## Cause
At 0.7 V the gate range 0 to 0.35 V leaves no room for both devices of each half: at the top level the in-side
source sits at about 0.35 V + Vsg, leaving the tail about 0.1 V; at the bottom level the in-side source sits at
only Vsg above ground while its drain (outn) is at its highest, so the input device enters triode and the
degeneration current saturates. With ideal tails the bottom step stayed compressed, so the input device, not
the tail, set it.

## Fix
A compensated resistive attenuator in front of each gate (0.6 in + 0.12 V, the same divider from vref) shrinks the
gate swing to 0.21 V and lifts it, and pmos_rvt input devices (192 fins) move the sources further above the
drains. benches/rx_ctle.sp: RLM 0.984 at tt_0p70V_25C with 123 mV outer levels.
