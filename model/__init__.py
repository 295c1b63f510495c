"""ipamdqslice model: peak-distortion analysis of the link from the transmitter's edge (transition) responses at the
CTLE output, level to level, that block simulations of one corner give (the multiple-edge-response method of
model/link.py; model/params.py says what they hand over), the ZQ path, and the symbol-level mode that the logic
trains against. Its error rates are estimates, with the noise and jitter that model/params.py names."""
