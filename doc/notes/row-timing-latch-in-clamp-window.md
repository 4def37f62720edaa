# Latch after the clamp release: a pixel's next hit cancels its reading

## Failure

A pixel hit in two consecutive frames lost the first reading whenever its next hit landed between its own clamp release and the latch edge. The column_rehit bench (whole column under the sequencer, pixels 0 and 2 hit in every frame, each next hit 5, 25 or 30 ns after its own clamp release) gave 6 wrong decisions of 12 at tt, every hit reading wrong (`signoff sim signoff/vouscan.toml column_rehit --corner tt`, extracted discriminator, on the timing with LATCH in phases 14 and 15).

## Cause

The discriminator's second sample was the column line at the LATCH edge, 50 ns after the clamp release. Once the clamp opens, the clamp node follows the pixel output again, so charge collected between the release and the latch edge moved the second sample as much as the hit being read and cancelled it. The same charge is read again in the next frame, so only the reading in progress was lost. The column bench hits each pixel only in every other frame, 375 ns after its release, and the arrival bench judged only a hit's own reading, so neither showed it.

## Fix

LATCH now rises at the start of phase 9, the last phase of the clamp window, and stays high to the end of the row as before. The clamp switch still holds the clamp node at VCLAMP when the latch decides, so the second sample is the clamp level and a hit after the release cannot reach it. The clamp release stays at the end of phase 9, so the clamp window, the reset and the dead window of the pixel are unchanged. The decision is complete about 114 ns after the row start at tt, against about 177 ns before. The sequencer, its self-checking bench, the discriminator benches' clock and the noise bench's sampling instants follow. The pixel output is now sampled at the previous release and at the read only, so the noise bench weights the pixel terms by those two samples.

A first version also closed both auto-zero lines in phase 11, once the latch had decided. It raised the auto-zero memory at tt from 0.100 to 0.172 mV against 0.15 mV (`signoff sim signoff/vouscan.toml autozero --corner tt`, extracted discriminator; a scratch copy of the bench with the auto-zero lines back in phase 15 and the latch in phases 9 and 10 gave 0.100 mV, and the old timing 0.109 mV). The auto-zero lines therefore still close in phase 15.

The arrival bench now also puts an earlier hit on pixel 2, read in frame 1, and the same test hit at the same time of pixel 2's own row, and an arrival counts as live only when both the hit's own reads and that reading in progress are right. Its live checks include arrivals 5 and 35 ns after the clamp release.

A latch clocked only in phases 9 and 10 met every sign-off row at tt but raised the auto-zero memory at the crossings, to 0.469 mV at ss_hot (0.436 mV before) and 0.198 mV at tt_high_rc (0.177 mV before) (`signoff sim sweeps/crossings.toml autozero --corner C`, extracted discriminator). The latch's reset then kicked its inputs while the inner clamps were open, with a kick that follows the decision. The same bench with the old clock gave 0.177 mV at tt_high_rc on the refreshed pixel's bias block, a latch clocked from phase 10 gave 0.197 mV, and one clocked from phase 9 to the end of the row 0.186 mV (scratch copies of the bench's drive), so the latch now stays clocked to the end of the row, where its reset falls on the edge that closes the auto-zero clamps.
