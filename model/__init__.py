"""ipamdqslice model: peak-distortion analysis of the link from pulse responses that block simulations of one
corner give (model/params.py says what they hand over), the ZQ path, and the symbol-level mode that the logic
trains against. Its error rates are estimates, with the noise and jitter that model/params.py names."""
