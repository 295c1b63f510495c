# tx_ser2to1 bench: no operating point at ff once the logic's flops launch the words

**Seen.** `signoff sim signoff/ipamdqslice.toml tx_ser2to1 --corner ff_0p735V_0C` of the work tree (2026-12-23), with
the bench that launches d0..d15 from the logic's flops (benches/make_tx_ser2to1.py: sixteen schematic replicas of
the kit's DFFASRHQNx1_ASAP7_75t_R behind its INVx1 on ck1g75), stops before the transient: ngspice's dynamic and
true gmin stepping, source stepping and the transient operating point all fail ("Transient op failed, timestep too
small", the node voltages NaN). tt_0p70V_25C and ss_0p665V_100C of the same deck run (0 errors in 168 bits each).

**What was tried (design-work runs in a scratch folder, operating point only, ff).**
- The cell alone with the logic's clock inverter, the flops replaced by sources on their QN nets: found (gmin
  stepping). One replica flop alone, set through its SETn, CLK high: found (gmin stepping).
- Both together: not found with .nodeset on every flop's internal nodes (MS, MH, SH, SS, QN, clkb, clkn) and d, nor
  with .nodeset on the cell's eight output flops' slave nodes (the only latches that the reset does not force), nor
  with `.options klu`, gmin=1e-11, rshunt=1e12, or optran=1 1 1 100p 2n 0.
- At tt the same deck found no operating point while ck0 and ck180 were both low at t = 0 (the bench's clocks as
  they were); with ck180 the complement of ck0 from t = 0 (the bench now) tt and ss find it by gmin stepping.
- Later, with the fix below in hand: the ramped bench run to 400 ps at ff (ck0 low, ck180 high, rst high, the
  set/reset held, word 0 on the D inputs: the stimuli of t = 0, at full supply for the last 200 ps) gave every one
  of the deck's 502 nodes; the full-supply operating point with .nodeset of all 502 at those values still failed in
  the same way (gmin stepping, source stepping, transient operating point; 148 CPU s).

**Cause.** The full-supply DC solve itself, not its starting guess: Newton fails at ff even when it starts from the
state that the circuit settles to under those stimuli, so the solution is there and the iteration does not reach it.
Which node throws it was not traced. What is known of this kit in ngspice fits: its BSIM-CMG limits no terminal
voltage from one iteration to the next, and the bench has many nodes held only through transistors that are off
(stack nodes of the flops and latches), which in a DC solve have no capacitance to steady the step
(docs/failures/lane-time-step.md, cause 2).

**Fix.** The bench no longer asks for a full-supply operating point: vdd (the cell's) and vddl (the replicas' and
the q loads') ramp from 0 V to the corner's supply over the first 200 ps (benches/make_tx_ser2to1.py,
SUPPLY_RAMP_PS; the cure of the lane's TX slice, lane/deck.py TX_SUPPLY_RAMP), while rst is high and the flops'
asynchronous set/reset holds word 0 (released at 592.9 ps, rst falls at 792.9 ps, R1 at 1007.1 ps: no edge of the
timeline moved). The transient starts from the operating point at 0 V supply, which ngspice finds on the first
Newton solve (no gmin or source stepping at any corner), and the ramp carries every node to its state. The supply
is now measured from 210 to 250 ps (it was 10 to 50 ps, inside the ramp) and ck1g75's first rising and falling
edges are looked for from 200 ps on; everything else is measured from R1 on, as before. No capacitor, resistor or
option was added.

**Check (signoff sim tx_ser2to1 of the work tree, 2026-12-23, schematic with junction areas and wire loads).**
- ff_0p735V_0C runs: 0 errors in 168 bits; set-up slack 178.0 ps, hold slack 349.5 ps (the figures are in
  cells/tx_ser2to1.sp and docs/interfaces.md).
- tt_0p70V_25C: every hand-over figure the same to the printed digit (set-up slack 145.202 ps, hold slack
  369.445 ps, d 112.730 to 118.087 ps after R(2n), the logic's clock-to-q 72.378 to 77.755 ps). Against a
  design-work run of the deck before the ramp: ck1g75's first rise 36.4511 ps after R1 (36.4541), clock-to-q max
  29.567 ps (29.571), power 28.794 uW (28.806), clock load ck0 2.16539 fF (2.16538); the rest unchanged.
- ss_0p665V_100C: every hand-over figure the same to the printed digit (set-up slack 93.828 ps, hold slack
  402.487 ps). Against signoff sim of the deck before the ramp (same day, the same circuit): ck1g75's first rise
  47.5441 ps after R1 (47.5491), clock-to-q max 39.110 ps (39.114), power 25.8048 uW (25.8086); the rest unchanged
  or within 1e-5 of its figure.
- So the ramp moves no figure that the cell's header or docs/interfaces.md gives (the largest shift is 5 fs on
  ck1g75's first rise, 12 nW on power at tt).
