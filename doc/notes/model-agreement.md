# Model and transistor switching points apart

The row model_agreement compares the model's 50% point at tt with the charge at which the transistor column switches, found by searching the injected charge on pixel 0 to 0.8 e- at a threshold of 26.117 mV (410 e- at the typical 63.7 uV/e- on the column line). The transistors switch at 403.2 e-. Three ways of giving the model its pedestal were tried, each a full model bench run at tt on the schematic:

| attempt | pedestal taken from | model 50% point | apart |
|---|---|---|---|
| 1 | pixel 0's empty row two frames after its hit (frame 4), first design round | 522.1 e- | 136.5 e- (385.6 e- switching) |
| 2 | pixel 1's empty row in the frame of the decision, on the column line | 448.7 e- | 45.5 e- |
| 3 | the same row's margin between the first stage's two inputs, referred to the column line | 378.4 e- | 24.8 e- |

The first attempt met a pixel still drifting after the 50 ns start-up reset, which the second removed by taking the pedestal in the same frame. The column line rises by about 2.5 mV between the read and the latch in every empty row (the clamp switch's release), but the decision does not follow it one for one: the first stage's inputs move by 1.5 mV on the signal side and by less than the threshold's share on the reference side, and the latch sees the difference after three stages that store their own offsets when auto-zero opens. A model that leaves the pedestal out would land 6.6 e- from the transistors, which shows that the stages cancel most of it. The row stays open in signoff/pending with its best figure of 24.8 e-. The next step is to take the pedestal where the latch takes it, from the preamplifier's output in an empty row, referred back through the gain of the same run.

## Cause and fix

The gap came from the gain bench's sampling instant, not from where the pedestal was taken. The open samples of the first stage's inputs were taken when the auto-zero line crossed VDD/2, while the clamps still conducted: in the empty row the signal side then read 1.089 mV above the reference side, against -0.066 mV 8 ns later, and that millivolt entered the model as pedestal. The gain bench now takes its open samples at the end of phase 4, 1 ns before the threshold edge, when both auto-zero lines have been low for at least 11 ns.

With that bench, the two-stage diode-loaded preamplifier and the per-row pixel reset, the model bench at tt (`signoff sim signoff/vouscan.toml model --corner tt --samples 0`, schematic) gives a model 50% point of 398.27 e- against a transistor switching point of 416.42 e- (searched to 0.74 e-), 18.15 e- apart, which meets the 20 e- of the specification. The pedestal taken from the first stage's inputs is now -1.376 mV on the column line, while the transistors switch 0.1 mV below the threshold, so most of the remaining gap is a pedestal that the second stage and the latch do not see one for one. The margin to the limit is small, and the model's own rework (per-pixel spreads) must keep it.

## With the load-gate feed

In the sign-off run of commit d00de55 (.ci/run on a clean clone, extracted discriminator) the model's 50% point at tt was 368.99 e- and the transistors switched at 389.36 e-, 20.37 e- apart, which misses the 20 e- of the specification. The pedestal was the empty row's margin between the first stage's two inputs, referred to the column line through the input division, less the threshold. It moved to -2.35 mV with the feed, while the column line's own step over the same interval was -1.1 to -1.3 mV in scratch gain runs at tt. The margin holds the reference side's move over the interval as well as the pedestal, and the runs did not separate which of the two moved with the feed.

The model now takes as its pedestal the column line's step from the open sample to the latch edge in pixel 1's empty row of the gain run (column_pedestal_mv), on the same line as the gain and the threshold. A run of the model bench at tt before the last divider change of the bias block (`signoff sim signoff/vouscan.toml model --corner tt --samples 0`, extracted discriminator, commit 6a49a23 with this change) gives a pedestal of -1.106 mV, a model 50% point of 389.61 e- and a transistor switching point of 389.24 e- (searched to 0.74 e-), 0.37 e- apart. In the sign-off run of commit 22ea8c1 (.ci/run on a clean clone, with the divider change) the pedestal is -1.055 mV, the model's point 390.59 e- and the transistors' 391.70 e-, 1.11 e- apart, and model_agreement is met.
