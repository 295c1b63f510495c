# The model: the transistor pulses do not add up to the held levels

## What was seen
The `blocks` bench at tt_0p70V_25C (signoff sim, 2026-12-19) stopped at the whole training: the model refused
the link part that blocks/link.py had measured, because the three pulse responses (one isolated symbol of level
1, 2, 3 among level 0, extended to 128 UI), summed over a long run and averaged over one UI, gave -49.3 / 22.9 /
95.5 mV at the CTLE output against -43.9 / 35.4 / 117.6 mV from operating points with each level held (5 to 22 mV
short). blocks/link.py's own check showed the same: the rebuilt runs ripple by 10 to 22 mV peak to peak over the
UI, while at the main cursor's phase they miss by only -0.3 / -2.7 / -11.6 mV. A planted fault of the CTLE
(its degeneration capacitor a decade small) pushed the miss at the main phase to 7 to 10 %.

## Cause
The link is not linear: the driver's rising and falling edges differ (its pull-ups and pull-downs are different
devices at different gate drive), the levels are compressed by a few per cent at level 3, and the termination is
a transistor. An isolated symbol's pulse holds one rising and one falling edge, and shifted copies of it do not
cancel between symbols the way the DC steps do; the sum over a long run ripples within the UI and its average
misses the held level.

## Fix
model/link.py checks and scales the pulses at the main cursor's phase, where the slicers sample: each pulse is
scaled so that a long run of its level sits at the held level there (1.004 / 1.018 / 1.051 at tt), the scales are
printed by the `blocks` bench (model_pulse_scale_level1..3), and a set that needs more than 25 % is refused as
broken (a factor of 2 is). The model's agreement with the transistor lane (rows model_height_agreement and
model_width_agreement) judges what this leaves. The cure that removes the cause is an edge-based model (rising
and falling step responses of each level pair instead of one pulse a level); it needs step responses that
blocks/link.py does not simulate yet.

## The cure (later)
The pulse scale is gone: the model is built from the edge responses of the twelve transitions
(blocks/tx_edges.py, model/link.py; docs/model.md), which superpose by construction, and runs of a level land on
its held level without a scale. See model-edge-window.md for what the edge measurement met first.
