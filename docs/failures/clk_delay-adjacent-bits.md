# clk_delay: a 4.8 ps step where two bits load neighbouring nodes

## What was seen
A trial clk_delay with eight loaded nodes in a row (c5 on n1..n4, c4 on n5 n6, c3..c0 on n7 n8, 8 units a
node, inverters nfin 8/8, 0.4 fF unit) met the range (111 ps at ss) but its step from code 47 to code 48 was
4.77 ps at ss_0p665V_100C (rising edge; 5.57 ps falling), over the 4 ps limit; 3.45 ps at tt. The smallest
step was 1.13 ps at ss (a scratch sweep of all 64 codes of the delay line alone, tt and ss).

## Cause
Two loaded nodes side by side do not add: a slow edge into a stage whose own output is loaded costs more
than either load alone. Code 47 loads n1..n4 and n7 n8 (three loaded neighbours inside c5, one in the low
bits), code 48 loads n1..n6 (five loaded neighbours, one of them across the c5/c4 border), so the step carried
the extra delay of two new neighbour pairs. Single nodes alone were alike (a trial with the same inverters and
a 0.35 fF unit: 6.6..7.6 ps for 8 units on any one of n1..n8 at tt, no trend along the chain), so the error
was the interaction, not the nodes.

## Fix
Loaded nodes in four pairs, (n1,n2) (n5,n6) for c5, (n9,n10) for c4, (n13,n14) for c3..c0, with two unloaded
stages between pairs. Nodes side by side now belong to the same bit, so their interaction switches with
that bit alone and stays binary. Steps became 0.89..1.49 ps at tt and 1.21..2.31 ps at ss (0.55 fF unit,
benches/delay.sp).
