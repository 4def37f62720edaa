# Noise decks with floating discriminator inputs

The first noise deck of the amplifying discriminator held its auto-zero switches' gates at VSS. The capacitively coupled stage inputs then had no DC path but junction leakage, the operating point put them far from their clamp level, and the deck reported a preamplifier gain of 0.02 and 2400 e- of noise. The open switches' gates now sit at VCM: their subthreshold conduction holds each floating node at its clamp level, with a pole near 100 Hz that the sampling weights do not pass.
