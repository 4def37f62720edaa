# Filter preset far above its settled level

VRST presets the pixel's filter node at start-up. It sat 110 to 140 mV above the input replica (RRST 255 um), so that the forward diode recharged SENSE after the start-up reset of the earlier pixel. With the row reset SENSE no longer needs that charge, and under the row timing the filter node settles at the amplifier output's level, within about 10 mV of the input replica. The preset then left it 116 mV (ss_cold) to 157 mV (ff_hot) away, and at ss_cold the feedback device closed only part of that within the start-up run: the filter node was still 74.5 mV from the settled pixel's from 120 us to the end of the run (benches/startup.sp, schematic, `signoff sim signoff/vouscan.toml startup --corner ss_cold`).

RRST is now 10 um, and VRST sits about 5 mV above the input replica. In a scratch copy of the worktree with that RRST the same run gives a filter node within 9.1 mV of the settled pixel's at ss_cold. The start-up row is still missed there, because of the load gate (doc/notes/pixel-startup-load-gate.md).
