"""ipamdqslice model package: the lane's measurements (PRBS, waveform reading, decoding, eyes, energy).

The peak-distortion model of the specification comes later; what is here is the measurement code that the
transistor lane's bench uses, each function with its pytest cases in tests/.
"""
