# Pixel loses its signal under a train of hits

A pixel hit in every frame (benches/hit_train.sp, tt, schematic of the first design round) read its hundredth hit at 2% of its first, and SENSE sagged by 378 mV. Each 820 e- hit removes 131 aC from SENSE, 164 pA on average at one hit a frame, while the forward diode supplies the sensing diode's leakage of femtoamperes to a picoampere. SENSE falls until the forward diode's exponential current matches the hit rate, and the input device then leaves its operating point. The three counted frames of the column bench cannot show this.

The cure is a reset of SENSE in every row, released early in the clamp window so that the clamp stores its injection. It changes the pixel's reset ports (the start-up presets of the filter node and the load gate must not follow the row reset) and the sequencer's outputs, so it was not made in this version. The row hit_train stays open in signoff/pending with its figure.
