# zq_comparator: Zout under the comparator's mismatch below 44 ohm (offset 5.07 mV sigma)

## What was seen
CI's run of bef878d, bench mismatch at ss_0p665V_100C, its ZQ part (20 ZQ seeds, delvtrand = N(0, 1) * 15 mV /
sqrt(nfin) on every device of zq_comparator): the comparator's offset 5.07 mV sigma
(zq_comparator_offset_sigma_mv = 5.071), worst -18.5 mV (zq_seed_13 at VDDQ/6), and Zout after the logic's ZQ
loop on the model from 43.92 ohm (zq_seed_16, level 0) to 55.02 ohm (zq_mismatch_zout_min_ohm = 43.921) against
the specification's 44 to 56 ohm at every level. The cell's header had budgeted 1.68 mV sigma from its input pair
alone (160 fins a side). The reference side settled in about 1.2 ns through the 4-fin transmission gates
(2 to 2.9 kohm) into 200 fF, the pad side in 0.6 ns; no bench printed the reference's settling. The bench's new
settling figures on that netlist (benches/zq_comparator.sp of this change on the cell before it, ss_0p665V_100C, a
design-work run): 0.9 to 1.3 mV of the kick still on ref at the next decision (9 to 15 mV peak, never within
100 uV in the 2.286 ns window), and 0.2 to 2.6 mV left 5.714 ns after an rsel change (VDDQ/6 to VDDQ/2 the worst,
still 100 uV or more off after 9.9 ns); both were in the offsets that the bench's ramp measured.

## Cause
A least-squares fit of that run's 60 offsets (20 seeds, three references) on its draws (its delvtrand.json), one
coefficient a pair of twins on the difference of their delvtrand, residual 0.33 / 0.12 / 0.15 mV rms at
rsel 0 / 1 / 2, gives the offset per volt of difference:

| pair (fins)              | VDDQ/6 | VDDQ/3 | VDDQ/2 |
|--------------------------|--------|--------|--------|
| input pair (160)         | 1.12   | 1.03   | 1.01   |
| cross-coupled PMOS (8)   | 1.08   | 0.50   | 0.27   |
| cross-coupled NMOS (4)   | -0.31  | -0.15  | -0.09  |
| resets, inverters        | < 0.03 | < 0.02 | < 0.02 |

With sigma 1.68 / 7.5 / 10.6 mV of the pairs' differences that is about 8.9 / 4.4 / 2.9 mV of offset sigma at
VDDQ/6, /3, /2. The cross-coupled PMOS sits in series behind the input pair (source on the pair's drain): its
threshold difference counts against the difference that the pair has integrated onto its drains when the latch turns
on, (gm/Id of the pair) x (the latch PMOS's threshold) of the input. At VDDQ/6 the pad is at 0.11 V and the PMOS
pair's gates about 0.5 V below its source: strong inversion, so the pair had integrated only about once its input
(the latch PMOS's coefficient equals the pair's there), and the 8-fin latch PMOS stood straight behind it. The
header's estimate had left the latch out ("divided by the pair's gain") where that gain was about 1.

## Fix
Two static preamplifier stages ahead of the StrongARM (cells/zq_comparator.sp): PMOS pairs of pmos_sram (512 fins a
side, then 128), 14 kohm loads to vss, one bias branch (pmos_lvt diode into 30 kohm) mirrored 2x into both tails;
pmos_sram's threshold lifts the pairs' sources so that the loads' 0.14 to 0.19 V leave the stage-1 pair saturated
with the pad at VDDQ/6 (384 fins of pmos_slvt sat only 0.03 V above their gates at 11 uA). DC gain 16 to 17 at ss,
23 to 27 at tt, 29 to 35 at ff; the StrongARM sees 0.16 to 0.18 V whatever rsel, and its latch pairs were doubled
(16 and 8 fins). Design-work runs of the mismatch bench's decision deck at ss (one device at +10 to +40 mV): offset
per volt 1.0 for a stage-1 device, 0.2 to 0.25 for stage 2, 0.05 to 0.1 for the StrongARM's pair, 0.05 or less for
the latch (the cell's header has the table); 1.10 mV sigma predicted.

The preamplifier also keeps the StrongARM's kickback off the references: at the decision ref stands within 2 uV of
its operating point (benches/zq_comparator.sp, every corner), so the tap and ref capacitors went from 200 fF to
50 fF, and the transmission gates from 4 to 8 fins: after an rsel change the reference is within 100 uV in 2.6 ns
at ss (VDDQ/6 to VDDQ/2), 2.2 uV left 5.714 ns after it (a word-clock cycle inside the logic's least window,
6.857 ns from the edge that registers rsel to the one that raises zq_clk). The bench now prints both at every
corner. The pad side's RC became 1.5 kohm into 50 fF, so that zqi's source resistance is like ref's and the common
kick decays on both alike.

Result (mismatch/run.py --seeds 0 --jobs 2, the ZQ part alone, 20 ZQ seeds at ss_0p665V_100C, with --header and
--netlist from a signoff sim mismatch run folder of the work tree after 63f6916, 2026-12-23): offset 1.129 mV
sigma (zq_comparator_offset_sigma_mv), worst -2.0 mV (zq_seed_08, VDDQ/6); Zout 45.012 to 54.332 ohm
(zq_mismatch_zout_min_ohm, _max_ohm; zq_seed_04 lowest), nominal codes 46.159 to 50.689 ohm; 378 CPU s and 228 s
of wall on the machine shared with other work (the bisection in 6 rounds, as before).

## What is left: the loop's rounding
With offsets within +-2 mV, seven sets of codes come out, and the Zout's spread is theirs: an offset of -0.5 mV
(zq_seed_03) takes mu0 from 26 to 24 and md0 from 27 to 22 (level 1 54.33 ohm), +0.5 mV (zq_seed_04) mu1 from 24
to 25 and md1 from 24 to 26 (level 0 45.01 ohm). The nominal crossings at ss lie within 0.5 mV of a step of the
composite code at VDDQ/6 (about 6 mV at the pad: the 250 ohm composite is about 15.6 codes, mu0's 150 ohm 26) and
at VDDQ/3, and the
loop turns one step of C0 and C1 into 5/3 of a code of mu0 and twice mu0's relative error at level 1 (md0 is fitted
to mu0 against the ZQ resistor), and a unit of mu1 into about two of md1 (docs/failures/logic-zq-pulldown-
sensitivity.md). A comparator with any offset spread of a few tenths of a millivolt lands on either side of such
a step, so a smaller offset would not move these figures: the margin to 44 and 56 ohm (1.0 and 1.7 ohm) is the
logic's resolution, which is not this cell's.
