# Load gate after start-up rests away from its equilibrium

## 1 First row reset after the preset

The first start-up runs of the row-reset pixel held every row line idle while rst_n was low, as the sequencer's reset state does today. SENSE then floats during the reset, and the amplifier output sits wherever the supply ramp left it. PRST releases the load gate at the end of phase 2, and the first row reset in phase 5 moves the output to its reset level. C1 carries that step onto the released load gate, which has no other path but the femtoampere feed M3. At tt the started pixel's load gate stayed up to 243 mV from that of the settled copy and its amplifier current up to 70% off from 120 us to the end of the run (benches/startup.sp, schematic, `signoff sim signoff/vouscan.toml startup --corner tt`).

The bench now asserts RST while rst_n is low, so that the amplifier rests at its reset level when PRST releases the load gate. RST falls at the release and pulses in phase 5 of the pixel's row from frame 0 on. The sequencer must do the same: its reset state asserts rst[3:0], and PRST keeps its phases.

## 2 Preset against equilibrium

With RST asserted during the reset the started pixel still missed the settled copy at tt, by 35 mV on the load gate and 13% on the amplifier current at 101 us (scratch copy of the bench that writes its waveforms, schematic, tt, M4 at W 1 um). The load gate's only DC path is M3, diode-connected from VLOAD, which carries the junction leakage of the load gate's diffusions. With its source near 1.1 V, M3's threshold rises to 0.83 V at ss_cold, and it carries femtoamperes at 0 C and 27 C, and the load gate's time constant is of the order of seconds at 27 C and hours at 0 C. Whatever PRST leaves on the load gate therefore stays there for the whole run.

The equilibrium and the level after the preset's release were taken from a scratch deck (schematic, `signoff sim` at each corner): one pixel at its operating point with RST held on, and three pixels whose PRST falls at 100 ns, each with another M4. Levels are below VLOAD.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| equilibrium | 13.5 mV | 63.1 mV | 4.7 mV |
| after the preset, M4 W 1 um L 0.6 um | 47.2 mV | 27.1 mV | 72.7 mV |
| after the preset, M4 W 0.42 um L 0.6 um (kept) | 21.1 mV | 12.1 mV | 33.1 mV |
| after the preset, M4 W 0.42 um L 0.5 um | 21.8 mV | 13.6 mV | 32.7 mV |

The amplifier current moves by about 0.37% for each millivolt on the load gate, and the column-line signal by about 0.07%. The narrower M4 halves the release charge, so the largest distance from the equilibrium drops from 68 mV to 51 mV, and at tt from 34 mV to 8 mV. M4 is now W 0.42 um.

## 3 Result and what is left

With the narrower M4 the started pixel still misses the settled copy at the end of the 161 us run at every corner (benches/startup.sp, schematic, `signoff sim signoff/vouscan.toml startup --corner C`, and `signoff sim sweeps/crossings.toml startup --corner ss_hot`). The largest deviations from 120 us on are listed below.

| | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| amplifier current | 4.4% | 16.3% | 4.8% | 41.8% |
| load gate | 11.7 mV | 36.5 mV | 14.1 mV | 95.4 mV |
| filter node | 2.7 mV | 74.5 mV | 3.5 mV | 23.7 mV |
| output step for 820 e- | 0.78% | 2.5% | 0.89% | 6.9% |

The planted fault that reverses the forward diode (tests/faults/forward_diode_reversed.patch) gives 4.45%, 11.8 mV, 2.7 mV and 0.79% at tt, the same as the pixel without it, and the row fails for the load gate in both. With the row reset the forward diode carries femtoamperes and has no part in the start-up, so the bench cannot tell the fault apart. No M4 size can land on the equilibrium at every corner, because the equilibrium moves by 58 mV over the corners while the preset's release charge moves the other way.

A pixel that reaches its operating point within 100 us at every corner needs a load-gate feed that settles within about 20 us and still holds the bootstrap over a frame, or a load-gate refresh to VLOAD in every row while the amplifier sits at its reset level. The first needs a conductance of about 1 nS held within a factor of three over the corners (a subthreshold device on its own replica line, as VFB sets the feedback device). It costs up to 2% of gain for a hit early in the frame. The second moves the load-gate preset from PRST onto a line that pulses in every row, which the present architecture rules out. Neither is built. The second was tried in a scratch deck: a copy of benches/startup.sp on a pixel whose M4 is driven by RST instead of PRST (schematic, `signoff sim` on a scratch configuration). The load gate is then set anew in every row, the started pixel matches the settled one within 1e-4 on current and step, and the bench gives 36.2 us at tt. At ss_cold the filter node, preset to a VRST 116 mV above its settled level, still missed by 41 mV after 120 us. With VRST moved to the input replica level as well (RRST 10 um, doc/notes/bias-vrst-row-reset.md) the same scratch bench gives 33.8 us at ss_cold.

## 4 Load-gate feed on its own bias line

M3 is now a native device in weak inversion with its gate on a new line, VFEED, which the bias block sets from 24 copies of M3 (doc/notes/bias-feed-replica.md, doc/notes/pixel-load-gate-feed.md). It conducts 1.3 to 2.1 nS at the sign-off corners and at the slow and hot crossing. The startup bench also checks VFEED as a bias line, and its tolerances and run length are unchanged. The row is met at every corner (`signoff sim signoff/vouscan.toml startup --corner C`, `signoff sim sweeps/crossings.toml startup --corner ss_hot`, schematic); the deviations are the largest from 120 us to the end of the run.

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| bias lines ready | 11.4 us | 13.7 us | 9.4 us | 15.4 us |
| bias lines settled | 14.6 us | 21.1 us | 21.1 us | 18.4 us |
| amplifier current, started against settled | 0.027% | 0.23% | 0.0001% | 0.003% |
| load gate, started against settled | 0.07 mV | 0.57 mV | 0.0004 mV | 0.009 mV |
| filter node, started against settled | 0.05 mV | 2.3 mV | 0.0001 mV | 0.02 mV |
| output step for 820 e-, started against settled | 0.004% | 0.005% | 0.002% | 0.004% |
| startup.time_us | 46.6 | 61.8 | 33.8 | 54.6 |

The earlier attempts on the way to this are recorded in doc/notes/bias-feed-replica.md (sections 2 to 5). An ideal 1 GOhm resistor between VLOAD and the load gate, tried first in a scratch copy of the pixel netlist, gave 67.4 us at tt (`signoff sim` on a scratch configuration, schematic).

The two planted start-up faults were applied to a copy of the project and the row run at tt (`signoff sim signoff/vouscan.toml startup --corner tt` in the copy, schematic). With the bias block's start-up detector on VPG (startup_detector_on_wrong_line) the reference never starts: the started pixel carries 0.3 nA against 11.2 uA at the end of the run, its load gate sits at 41 mV, and the row fails (161 us, not reached). With the forward diode reversed (forward_diode_reversed) the row is met at 46.6 us, the same as without the fault: the started and the settled pixel carry the same fault, the row reset sets SENSE in every frame, and the forward diode carries femtoamperes in either direction, so the startup bench cannot see it. The pixel_loop bench does not see it either: in the same copy it gives 129.6 deg of phase margin and a current balance at SENSE of 0.9998 at tt (`signoff sim signoff/vouscan.toml pixel_loop --corner tt` in the copy). The fault stays a listed miss of the startup row.
