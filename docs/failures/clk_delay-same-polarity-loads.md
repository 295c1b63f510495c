# clk_delay: duty cycle collapsed when every loaded node had the same polarity

## What was seen
A trial clk_delay with its eight loaded nodes on every other stage (n1, n3, ... n15, one unloaded stage
between) had very even rising-edge steps (1.25..2.10 ps at ss), but at ss_0p665V_100C code 63 the duty cycle
of out fell to 29 % and the falling-edge range was 76 ps against 105 ps for the rising edge.

## Cause
Nodes two stages apart carry the same polarity of the clock, so all eight loads slowed the same transition
(the rising one) more than the other: the switched transmission gate and capacitor do not load a rising and
a falling node edge alike at ss. The difference adds up over eight nodes instead of cancelling.

## Fix
Load nodes in adjacent pairs (n1,n2), (n5,n6), ...: each pair holds one node of each polarity, so rise and fall
delays grow alike. Duty of out at ss code 63 is now 47 % (50.4 % at code 0), and rising and falling ranges
agree within 5 ps.
