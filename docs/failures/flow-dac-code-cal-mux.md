# The flow: the DAC ports behind a choice on the offset trim's state

## What was seen
With the slicers' offset trim (rtl/dq_offs_trim.sv) first added, dq_core drove its DAC ports through a choice
between the DAC registers and the trim's cal code (CAL_CODE while the trim runs). The block closed on its own
(setup 21.0 ps after clock-tree synthesis), but the top missed the slow corner by 277.15 ps after clock-tree
synthesis (signoff sim ... flow of the work tree after 63f6916, taskset on 4 cores): g_dq[3].u_dq/dac_code[54]
left the macro 718.7 ps after its clock pin, against the top's required 800 ps less its own wire and buffer.

## Cause
Before the trim each DAC port came straight from its register's flop, which the placer puts beside the port. The
choice made every port a path from the trim's state (a comparison of its state flops, fanned out to 84 multiplexers)
across the block, and the block's budget for its outputs (30 % of the word period outside it) left the top with
less than its wire to the die's edge takes.

## Fix
The ports come from the registers' flops again: as the trim's cal rises, dq_core saves the twelve codes and sets
every register to CAL_CODE; as it falls, it gives them back. No bus or adaptation write lands while the trim runs
(the adaptation does not run then). The logic bench's offset_trim case checks that the DAC registers are the same
before and after the trim.

## Then: the bus into the wider blocks, and the status port
With the ports from the registers again, the top still missed its slow corner: by 47.4 ps after placement and
33.4 ps after clock-tree synthesis on the bus (addr[6] into g_dq[5].u_dq/reg_we, which now also wrote the trim
registers through the trim engine's next-state logic), with the trim engine at 2352 cells a DQ at synthesis and the
block 58.3 um square (49.3 um before the trim). Fixes: the trim engine serves one threshold at a time on its four
phases (four counters for twelve slicers, 1631 cells with its input stage), its register writes are registered in
dq_core, and the word's decisions enter it through a stage of flops. Then the top missed by 45.1 ps after clock-tree
synthesis on train_status[12] (busy, decoded from the sequencer's state at the port; the offset trim's state 7 made
the decode one term longer): train_status now leaves the top from flops of its own, a word clock behind.
