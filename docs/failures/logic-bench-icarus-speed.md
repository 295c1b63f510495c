# logic: the cocotb bench ran at 33 ms a word clock with eight DQs

## What was seen
With PRBS7 data looped back, the first bench (verif/test_logic.py on Icarus 13, eight DQs) took 33 ms of wall time
a word clock (zeros in: 2.4 ms), so one training (about 7000 words) would have taken four minutes before the
model's own cost. A single dq_core on its own, without cocotb, took 1.3 ms a word.

## Cause
Icarus evaluates event by event. The PRBS7 words were built by a chain of 32 dependent assignments (each step's
state from the last), so every new state rippled through the chain, and every always_comb that read the chain's
outputs (the 12 slicers' votes, decode, checkers, the aligner) ran again at each ripple. Procedural loops with
local temporaries in always_comb (which Icarus makes sensitive to all bits of the temporaries) and a register
read multiplexer that re-evaluated for every DQ whenever any DQ's counter changed added to it.

## Fix
The same logic written for an event simulator without changing what it does: each PRBS7 bit is a reduction XOR of
the state with a mask (RUN_MASK, rtl/prbs7_run.sv, recomputed by verif/prbs_ref.py and checked by
tests/test_logic_helpers.py); the self-synchronising checker is two vector XORs; decode, votes and the marker
search are generate-loop assignments; the error counts use $countones; the register read multiplexer is evaluated
on the clock edge only. Measured after it: about 2.5 ms a word for eight DQs in cocotb, and the bench's eight
cases in about 144 s wall on one core (run_logic.py, 2026-12-19). Yosys still synthesises the same function.
