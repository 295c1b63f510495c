# The model's phases were named a UI off the lane's slicers

## What was seen
The model's sampling instants (model/link.py) put the forwarded clock's edge, from which the clock part's path
delay counts, at the model's time 0: the launch of symbol 0. In the lane (lane/deck.py) that edge rises with the
TX ck0, and the TX ck0 rises 11 UI before symbol 0 is launched (slot 0 goes out on the ck270 edge 3 UI after a ck0
edge; TX_LAUNCH0 = T0 + 2 T3.5 + 3 UI). Each lane phase's compared instants (lane_figures.json of CI's run of
bef878d) less the model's instant of the same phase, modulo 4 UI:

| corner | model as it was | with the TX ck0 at -11 UI |
|---|---|---|
| tt_0p70V_25C | +72.8 to +73.1 ps (+1 UI) | +1.4 to +1.7 ps |
| ff_0p735V_0C | +72.3 to +72.4 ps (+1 UI) | +0.8 to +0.9 ps |
| ss_0p665V_100C | -72.0 to -71.6 ps (-1 UI) | +142.3 to +142.7 ps (+2 UI) |

So the model's phase p sampled where the lane's slicer p - 1 (or p + 1) samples. compare_lane matched the
instants by symbol, not by phase, and could not see it.

## Cause
A convention: the model's clock was timed from its own origin rather than from the TX ck0 that the clock part's
path delay counts from. At ss the remaining 2 UI is the divider's start after its reset: the part's parity rule
finds every code of the delay line marginal there (docs/failures/clk_div2quad-start-after-reset.md), and the
lane's divider started on the other forwarded edge (ck0 and ck180 swapped).

## Fix
The clock part carries tx_ck0_s (blocks/clock.py tx_ck0_model_s: T0 - TX_LAUNCH0), and the model's ck0 instant is
tx_ck0_s + fwd_clock_phase_s + path_delay_s[code] + the aperture. tests/test_phase_naming.py trains distinct codes
for each phase (the logic, on a model whose four slicers have offsets 15 mV apart), finds each phase's codes on
the DAC and slicers that the lane's deck clocks by that phase, and that slicer's instant (from the deck's own
sources and the clock part's definition) where the model's phase samples; with the model timed from its own time
0 it reads a rotation of one UI. compare_lane now compares the instants phase by phase and prints
model_phase_rotation_ui.

Tried for ss and not kept: a front run of the forwarded-clock path (blocks/clock.py clock_front_deck) at the
trained code, 35, from the lane's reset, to tell the divider's start where the rule can not. It started on source
edge 4 (even, as the rule's 2), while the lane's divider started on an odd edge: at a marginal start the choice
follows details that the front run does not share with the lane (the receiver's real clock loads and the lane's
integration), so no run but the lane's own tells it. The start itself must be made deterministic: the divider's
reset released in step with its clock.
