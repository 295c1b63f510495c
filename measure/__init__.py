"""ipamdqslice measure package: what the transistor benches measure from their waveforms (PRBS, waveform reading,
PAM4 decoding and alignment, eyes, energy), each function with its pytest cases in tests/.

The peak-distortion model of the link is the package model/; this one reads simulations.
"""
