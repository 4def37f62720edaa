# Pixel, second design round

## 1 Design

The second round lowers the pixel's noise. The band-limiting capacitor C4 grows from 65 fF to about 200 fF, which narrows the amplifier's noise bandwidth. The load becomes two native devices in series (M12 above M2, both nfet_03v3_nvt W 1 um L 0.6 um, gates joined at the load gate), because the kit's native bins stop at L 0.8 um and the load's flicker noise falls with its length. The series pair also lowers the output conductance, and the amplifier gain rises from about 7.5 to about 8.3. The amplifier current is raised to about 9.3 uA at tt, so the clamp-closed time constant stays near 17 ns with the larger load. The schematic was then written by a generator script, since retired.

The device sizes below differ from the first round. The others are unchanged.

| device | type | size | reason |
|---|---|---|---|
| M2, M12 (load) | nfet_03v3_nvt | W 1 um, L 0.6 um each, in series | 1/f of the load and a low output conductance |
| M4 (load-gate preset) | nfet_03v3_nvt | W 1 um, L 0.6 um | its release charge keeps the output in the start-up window |
| C1 (bootstrap) | cap_mim_m3_1 | 3 x 3 um (about 20 fF) | unchanged, a larger one pushes the output out of the start-up window |
| C4 (band limit) | cap_mim_m3_1 | 9.8 x 9.8 um (about 200 fF) | noise bandwidth |

The input device stays at W 1.6 um L 0.18 um. A wider input (W 2.4 um) raised C_sense and cost more conversion gain than it saved in noise, and a shorter one (L 0.15 um) lowered the gain by 18% at ff_hot against tt.

## 2 Figures

The figures below come from the schematic under `signoff sim` in a scratch folder, with the gain bench as it stands in the working tree (the first-round gain figures were taken again with it). The other cells are the committed ones, except that the bias block's pixel replica was resized to the new devices and its MP11 widened from 60 um to 120 um in the run folder (scratch deck, folder netG3). Noise is at 70 C.

| figure | tt | ss_cold | ff_hot | first round (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| enc_pixel_thermal_e | 9.66 | 8.78 | 11.71 | 18.2 / 17.4 / 19.5 |
| enc_pixel_flicker_e | 2.21 | 2.12 | 2.58 | 7.2 / 6.6 / 7.6 |
| enc_follower_sink_e | 4.90 | 5.41 | 5.35 | 6.0 / 6.6 / 6.0 |
| enc_clamp_ktc_e | 1.85 | 2.18 | 1.78 | 2.4 / 2.9 / 2.1 |
| enc_shot_e | 1.82 | 1.67 | 2.07 | 1.9 / 1.8 / 2.1 |
| enc_bias_e | 2.17 | 2.16 | 2.60 | 2.9 / 2.9 / 3.2 |
| enc_e with the committed discriminator | 20.2 | 22.9 | 25.6 | 29.0 / 31.7 / 32.9 |
| conversion gain at the column, noise bench (uV/e-) | 68.7 | 62.8 | 63.1 | 56.7 at tt |
| conversion gain at g1a, gain bench (uV/e-) | 57.0 | 58.8 | 53.2 | 51.0 at tt |
| memory_e, gain bench | 3.5 | 3.4 | -3.4 | 4.0 at tt |
| amplifier current (uA) | 9.27 | 5.91 | 11.30 | 4.9 / 3.2 / 5.9 |
| loop phase margin (deg) | 107.6 | 107.5 | 108.8 | 110 / 107 / 122 |
| diode_to_leakage | 1.044 | 1.087 | 1.033 | 1.04 / 1.08 / 1.03 |
| start-up (us) | 29.1 | 29.2 | 67.5 | 29 / 29 / 78 |

The conversion gain at g1a stays within 7% of its typical value. With the clamp closed at ss_cold, COL sits at 0.469 V and the follower V_DS at 0.30 V (scratch deck, ideal 6 uA sink).

The power of the column grows by about 4 x 4.4 uA x 1.8 V, or 32 uW, plus the replica's share, against 101.5 uW in the first round (computed from the currents above, not simulated).

The pixel was also run with the other blocks as they stood in the working tree during this round, whose bias block already carries the series-load replica (a scratch deck*). The results are listed below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| enc_e | 11.8 | 10.8 | 13.6 |
| enc_pixel_thermal_e / enc_pixel_flicker_e | 9.50 / 2.31 | 8.46 / 2.13 | 11.17 / 2.59 |
| amplifier current (uA) | 10.2 | 8.4 | 9.3 |
| loop phase margin (deg) | 107.4 | 106.8 | 112.4 |
| column.wrong, decision time, power | 0, 175.9 ns, 171.0 uW | | |

## 3 Memory after a hit

The empty-row step of the first-round gain bench (about +4.4 mV at g1a at tt) was mostly a pedestal, present in every row of every pixel whether or not a hit came before. It comes from the clamp switch's charge injection at the release. A run without the hit (scratch deck, first-round pixel, tt) gives +5.2 mV for the same row, so the part due to the hit was -0.8 mV at g1a, about 17 e- or 2% of the hit.

That part was not stored in the pixel. The amplifier output is flat within 0.1 mV after the hit. Each clamp returns the clamp capacitor's charge (100 fF times the output change since the previous clamp, 5.4 fC for the hit) to VCLAMP, whose 3.8 pF in the bias block then sits 1.4 mV high and takes more than a frame to recover. The clamp level of the hit pixel's next frame is sampled on a raised VCLAMP, and the other pixels' rows of the same frame read +0.4 to +0.8 mV of the opposite sign. The remedy belongs to the bias block (a VCLAMP driver that recovers within a row, or much more decoupling) and is recorded in a scratch folder

The pixel's own share is the part of the clamp-closing step on the amplifier output that has not settled at the release. It is listed below for the hit frame (scratch deck). At ff_hot the gain bench runs within 3 us of the reset release, while the forward diode is still recharging SENSE (about 0.6 mV/us), so the output falls by about 4.7 mV/us. That drift hides the residual, and the time constant is taken from the first 15 ns only.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| clamp-closed time constant | 16.2 ns | 21.1 ns | about 10 ns |
| unsettled output at the release, share of the hit | 0.14% | 0.48% | below the loop drift |

The gain bench's memory_e in section 2 compares pixel 0's empty row after its hit with pixel 1's, so it contains the VCLAMP part as well, and the start-up drift at ff_hot cancels between the two pixels. It stays below 0.5% of the hit at the three corners.

## 4 Attempts

Each attempt below was run at tt first and then at the other corners where noted.

| attempt | change | result |
|---|---|---|
| 1 | C4 200 fF, current x1.5, M1 W 2.4 um, load W 1 um (single) | thermal 18.2 to 13.8 e-, flicker 7.2 to 5.2 e-, but the column conversion gain fell from 56.7 to 42.0 uV/e- (gain 6.4 and a larger C_sense), rejected |
| 2 | as 1 with the load as two W 1 um devices in series | thermal 10.7 e-, flicker 2.4 e-, gain 9.0 |
| 3 | as 2 with M1 back at W 1.6 um, current x2, C1 45 fF | thermal 9.1 e-, flicker 2.1 e- at tt, but start-up not reached at tt (doc/notes/pixel-startup-window.md) |
| 4 | as 3 with M1 L 0.15 um | start-up 121 us at tt, gain 18% lower at ff_hot than at tt, rejected |
| 5 | as 3 with M4 W 1 um (L 0.6 or 0.5 um) | output 149 mV above equilibrium after reset at tt, 1 mV inside the window, rejected |
| 6 | as 5 with C1 20 fF | output 96 mV above equilibrium after reset at tt, every row of section 2 met at the three corners |

## 5 Limitations

The amplifier current follows the bias block's reference, which gives 5.9 uA at ss_cold. The clamp-closed time constant is then about 21 ns. Holding 9.3 uA at ss_cold should bring it back near 17 ns.

The diode-to-leakage ratio at ss_cold is 1.087 to 1.095, depending on the nodesets, close to the loop testbench's 1.1 limit. The excess over 1 is junction leakage of the thick-oxide devices on SENSE, about 3 aA against the sensing diode's 34 aA at 0 C.

The planted fault tests/faults/forward_diode_reversed.patch still applies to the generated schematic but no longer fails the start-up row. With the diode reversed the start-up bench gives 29.1 us (tt), 29.2 us (ss_cold) and 29.1 us (ff_hot), against 400 us at ff_hot for the first-round pixel (scratch deck, schematic). The reversed device still carries the leakage in subthreshold at V_GS = 0, so the equilibrium copy passes its ratio check (1.044 at tt), and the output now lands inside its window after the reset release without the diode's help. The start-up bench cannot tell a pixel resting at its reset offset from one at its operating point.
