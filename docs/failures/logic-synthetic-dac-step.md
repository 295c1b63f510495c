# The logic bench's model kept the wider DAC's step

## What was seen
CI's run of 744d05c: the logic bench's cases delay_sweep ("DQ0 delay 32, its window [0, 0]") and mission_mode
("status pass 0 (step 3 code 2)") failed, so row logic_failures read 2 and the planted fault thermometer_lsb could
catch nothing.

## Cause
rx_refdac's range came down to +-158 mV at tt (2.49 mV a code) once the slicers' offsets were trimmed, and the
logic's reset DAC codes moved with it (39 / 63 / 88 to 31 / 63 / 96, about -81 / -1 / +81 mV on the cell). The
logic bench's model (model/synthetic.py) still had the old 3.31 mV a code, on which codes 31 and 96 sit at -108
and +108 mV, outside the synthetic link's eye: the first delay sweep, which runs at the reset codes, found no
window.

## Fix
model/synthetic.py's DAC at 2.49 mV a code, as rx_refdac at tt. The logic bench then passed its 12 cases (signoff
sim logic of the work tree after 744d05c); the statistical eye's test that picks its thresholds at 3.31 mV a code
(tests/test_model_stateye_fast.py) names that step.
