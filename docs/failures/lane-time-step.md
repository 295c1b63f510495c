# Lane: "timestep too small" with a 2 ps maximum step

## What was seen
With a 2 ps maximum time step (before the TX clocks went through tx_clkbuf), the lane at tt_0p70V_25C stopped at
9.84457 ns with "Timestep too small ... trouble with node tck0", whatever the delay code and with KLU or SPARSE;
at ff_0p735V_0C it stopped at 0.18 ns (0.13 ns with method=gear), and a 4 ps step stopped the typical run at
0.38 ns. The maximum step was then held at 1 ps.

With tx_clkbuf in the TX slice, the lane at 2 ps ran at tt (10.5 ns, started from the parts' operating points) and
at ff (1.5 ns), but the TX slice alone at ff_0p735V_0C (the lane deck without the receiver and the forwarded-clock
path, the line's far end 50 ohm) stopped at 1.049 ns, again on "node tck0". Shifting the four TX clocks by 0.25
to 1.5 ps against the 2 ps time grid, it stopped in each of 4 runs, between 0.19 and 2.8 ns of 5 ns.

## Cause
1. The node named is not where the trouble is. ngspice names the first node of its numbering that fails the
   convergence test, and every node had become NaN ("set ngdebug": "non-convergence, node ... is nan"; KLU's
   refactorisation had first found the matrix singular). With the clock sources written after the TX slice the
   same stop named "rst"; a smaller deck with SPARSE named "vdd". tck0 is simply the first free node of the deck.
2. Newton diverges at the inner node of a series stack in the TX cells. A wrapper of the kit's OSDI library that
   prints every evaluation of the BSIM-CMG model (a diagnostic, not part of the project) gave the iterates of the
   failing step:
   - TX slice alone at ff, 1.049 ns: k1, the node between a tx_ser4to1 latch's two keeper nmos (nfin 1, gates qb
     and ckb), went 0.19, -0.94, 1.18, -1.24, +16 V in five iterations, in three latches at once;
   - tx_clkbuf with one tx_ser4to1 (ff, 0.11 ns, clocks shifted 0.45 to 0.75 ps; other shifts ran): n2 of a
     tri-state stack (between its ck0 and ck90 nmos, nfin 3) went 0.21, -0.72, 0.36, -19.5 V, and at the next
     iteration the buffered ck0 was at -11 V;
   - another run: n1 of tx_therm_enc's nand stack (nfin 4) went to -26 V.
   These nodes have no capacitance to ground. The kit's BSIM-CMG cards have no junction capacitance (cfs = cfd =
   0; an nmos_lvt nfin 3 at Vg = 0 has Cdd = Cgd = 36 aF, all of it to its own gate, AC at 1 GHz), and the TX
   cells put no wire load on series-stack nodes. In a step in which one of the stack's clocked transistors
   turns on, its linearisation at the start of the step (gm times the gate's change) is opposed only by the
   node's small, gate-coupled C/h and the other transistor's gds: the first iterate lands about 0.9 V beyond a
   rail, where the transistors are reversed or strongly on, and the next linearisation throws it beyond the other
   rail. The kit's BSIM-CMG (bsimcmg.va of the kit, no $limit) limits no terminal voltage from one iteration to
   the next, as SPICE's own MOSFET models do. Halving the step halves the gate's change per step and doubles C/h,
   which is why 1 ps ran.
3. Why no smaller step recovers. After a failed Newton iteration ngspice cuts the step by 8 and iterates again
   from the last iterate; its OSDI devices are evaluated at that iterate (they take no predicted starting point
   as SPICE's own devices do), and here it was NaN, so every step down to 2.5e-24 s failed. In the runs of the
   small decks that stopped, all 15 rejected points were that cascade: the run's first non-convergence was fatal.
4. Tried and not the cause (TX slice alone at ff, 2 ps): method=gear and xmu=0.45 (trapezoidal ringing) stopped
   at 0.19 to 3.2 ns; gmin 1e-10, rshunt 1e9, itl4 40, SPARSE, and the kit's models with igcmod = 0 and
   gidlmod = 0 stopped at the same 1.049 ns (without gate current a smaller deck stopped at other clock shifts);
   drain current and Cdd, Cgd, Csd are smooth through Vds = 0 (0.25 mV steps at Vg 0, 0.3, 0.735 V): no model
   discontinuity there; the tanh clock sources are not involved (without the forwarded-clock path the grid moved
   by 0.2 ps and the stop went elsewhere); chgtol 1e-17 (default 1e-14, a thousand times the charge on these
   nodes, so the error control never shortens a step) ran, but the shortened steps cost as much as 1 ps, and
   chgtol 1e-16 stopped at 0.19 ns. `option cshunt` (a capacitor on every node) of 10 aF stopped at 3.85 ns and
   20 aF at 3.28 and 4.71 ns, both times at tx_therm_enc's nfin 4 nand node.

## Fix
1. The TX cells carry {0.15f*wload} on each series-stack node, as every other local net of theirs and as the
   project's other cells carry on their stack nodes (rx_demux1to2, clk_div2quad): tx_ser2to1 (flop and latch
   keepers k1..k4, the divider's n1, n2, k1..k4), tx_ser4to1 (latch keepers k1, k2; tri-state stacks n1, n2, p1,
   p2) and tx_therm_enc (nand n1, nor p1). The kit's extracted standard cells (asap7sc7p5t R netlists) give such a
   shared-diffusion node a few aF to VSS and some 20 to 150 aF of coupling to its gates, so 0.15 fF is the
   pessimistic side of the estimate (0.5 to 41 aF, medians 1 to 6 aF, over 307 such nodes of the R netlists).
   With it the whole lane ran at 2 ps at tt_0p70V_25C (12 words, 10.5 ns). It costs tx_ser4to1 uniform UI widths
   (docs/failures/tx_ser4to1-stack-node-load.md).
2. The fast corner still stopped, in the whole lane (with the lean demultiplexer and with the old one alike) at
   0.343 ns with the trapezoidal rule at 2 ps: before rst falls, while the TX slice, which starts from 0 V (no
   operating point of it converges: a try of the TX slice alone failed after 463 CPU s), settles under a full
   supply. Two changes together cured it: the TX slice's three supplies ramp from 0 V over 200 ps at the start
   (lane/deck.py; rst falls at 528 ps), and Gear integration. With the ramp alone the trapezoidal rule at 2 ps
   stopped at 3.55 ns; with the ramp and cshunt 20 aF at 1.05 ns; with the ramp, Gear ran at 2 ps at ff, tt and
   ss, and stopped at 3 ps (tt 1.71 ns, ff 1.09 ns) and at 4 ps (tt 0.63 ns, ff 0.34 ns).
The lane runs at a 2 ps maximum step with Gear integration and the ramped TX supplies (lane/deck.py), and its log
carries ngspice's rusage.

## Check on the same symbols (hand runs of the lane deck, 12 words = 96 symbols, 57 compared, PRBS7 seed 0x7F,
## the codes of a training at tt at every corner; figures from lane/analyse.py, schematic)
| run | step, method | design | errors | sub-eye low / mid / high (mV) | time points | CPU s a bit |
|---|---|---|---|---|---|---|
| tt, old settings | 1 ps, trapezoidal | before: static demultiplexer, no stack-node loads, TX supplies on at t = 0 | 0 | 54.13 / 45.68 / 54.00 | 8534 | 7.26 (and 821 s of start-up) |
| tt | 1 ps, trapezoidal | now (lean demultiplexer, stack-node loads, ramped TX supplies) | 0 | 54.45 / 47.46 / 55.74 | 8533 | 5.62 |
| tt | 2 ps, Gear | now | 0 | 54.01 / 46.24 / 55.66 | 4428 | 3.37 |
| ff | 2 ps, Gear | now | 16 (the tt codes at ff) | 45.50 / 48.23 / 38.18 | 4408 | 3.60 |
| ss | 2 ps, Gear | now | 24 (the tt codes at ss) | -31.5 / -47.0 / -30.0 | 4387 | 3.27 |

- The step and method alone (rows 2 and 3, the same circuit): the same decisions (0 errors of 57, the same
  symbols); the sub-eye heights within 0.44 / 1.22 / 0.08 mV. The mid sub-eye moves 1.22 mV, over the 1 mV that
  this check allows: a miss, left as it is (a finer step at this cost is what the CPU target rules out).
- The design changes (rows 1 and 2, both at 1 ps): the same decisions; heights up by 0.32 / 1.78 / 1.74 mV (the
  static demultiplexer's supply and kickback against the lean one, the stack-node loads, the supply ramp), more
  than 1 mV on two sub-eyes: the lean circuit is a different circuit, and these runs say by how much.
- At ss and ff the tt codes close the eye or leave errors, so those runs check only that the lane runs to its
  end; their decisions are not compared.
- CPU: the rows' CPU seconds a bit were read from ngspice's rusage on a machine shared by five to eight runs. At
  3.3 to 3.6 s a bit the lane is still over the 2 s a bit that it should cost; Gear at 2 ps is the largest step
  that ran. Iterations a time point are 4.3 (Gear, 2 ps); looser node tolerances (vntol 1e-5, abstol 1e-10)
  changed neither the iterations nor the CPU (3.37 s a bit) nor the heights (within 0.01 mV). What is left to
  cut is devices (the TX serialisers, the static code inverters of the DACs and the driver) or Newton iterations.

## Then: the CPU a bit depends on what shares the machine
- Seen: on the machine of 2026-12-19's later runs (8 cores, one thread each) the same lane deck (2 ps Gear, the
  circuit above) took 0.88 CPU s a bit at tt (signoff sim lane --corner tt_0p70V_25C, 368 bits, with up to three
  other ngspice runs beside it), 1.12 s a bit in a 12-word hand run with four beside it, and 1.16 s a bit with 37
  words (592 bits, 257 symbols compared, 0 errors, sub-eyes 47.1 / 45.0 / 48.5 mV) with three beside it; the CI
  run of e8b2e90 had given 3.12 / 2.73 / 3.26 on the machine of that day, with every bench and, for its last
  12 minutes, the wire-load study beside it.
- Cause: ngspice's rusage counts the CPU time of the process, and that time grows when other runs share the
  cores' caches and memory: eight copies of one 4-word lane deck, run side by side, took 177 to 191 s of transient
  each against 109 s for the same deck alone (1.7 times); a pure-Python loop run eight times side by side took as
  long as one alone, so the cores themselves were not shared. The 2 s a bit is a property of the deck and the
  machine together: the deck does about 4.3 Newton iterations a time point at about 3 us a device-iteration alone
  (294.6 s of load for 33402 iterations of 2899 devices), about 12 us in the earlier runs.
- What was done: nothing in the circuit or the step. The lane compares 257 symbols (37 words) and the CI run
  prints its CPU a bit at each corner beside the other benches.
- Tried and not kept: reltol 2e-3 (12 words, tt): 18474 iterations against 19156, CPU a bit 1.07 against 1.12,
  heights within 0.01 mV: 5 %, not worth a looser tolerance. A 3 ps step (Gear) stopped at 0.778 ns at tt
  ("timestep too small" after a singular matrix at the internal drain node of a MOS capacitor of clk_delay's
  cell on n13, xck.xdly.xc13a3.ncn): the same kind of Newton failure as above, at a node that carries no
  capacitance of its own; not pursued, since 2 ps holds the CPU under 2 s a bit here.
