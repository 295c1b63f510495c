# blocks/sampled_levels.py: KLU finds no operating point at ff with the trimmed slicers

## What was seen
CI's run of 744d05c (a clean clone, 8 cores): bench lane at ff_0p735V_0C stopped in its held-levels run
(link/sampled/sampled_levels.log): "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping
failed", "Transient op failed, timestep too small", with singular-matrix warnings on nodes across the driver, the
slicers and the demultiplexer. The same deck's runs at tt and ss, and bench blocks at ss, converged. The lane at ff
gave no figure, so its rows and the stretch rows at ff were "not measured" and CI failed.

## Cause
Not one circuit: the deck (four copies of the driver, the channel and the whole receiver, 48 slicers with their
trim capacitors in series with off switches) converged at ff with either the slicer or the CTLE of 63f6916 in
place of the trimmed slicer or the CTLE with its calibration switch (the deck's operating point alone, design-work
runs on that run's netlist), and with both on ngspice's default Sparse 1.3 solver (source stepping; with or without
gmin stepping first). KLU with gmin or source stepping, with rshunt = 1e12, or without gmin stepping failed.

## Fix
blocks/sampled_levels.py run_deck: the deck runs on KLU as before; where its log says that the operating point was
not found, the same deck runs again with `.options gminsteps=0` in place of the KLU line (Sparse 1.3, source
stepping first), and bench lane and bench blocks print sampled_levels_on_sparse = 1. Any other failure, or a
failure on Sparse too, stops the bench as before. The whole held-levels run at ff on Sparse took about 313 s of wall on one CPU, 541 s with gmin stepping tried first (about
165 CPU s on KLU at tt). Tests:
tests/test_blocks_sampled_levels.py (a KLU run that converges, one whose operating point fails and is run again, a
transient failure that is not retried, both solvers failing, a deck without its KLU line).
