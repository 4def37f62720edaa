# Junction leakage on SENSE

The kit's thin-oxide NMOS diffusions (nfet_01v8 and nfet_01v8_lvt, jss 2.75e-3 A/m2, jsws 6e-10 A/m) leak about 1.2 fA each at 27 C for a minimum 0.42 um device with the symbol's default junction areas. Two such diffusions on SENSE (the forward diode and the reset switch) would add 80% to the 3.1 fA of the sensing diode at 27 C and more than 100% at 0 C, so the forward-diode current could not match the modelled leakage within 10%. Both devices on SENSE are therefore thick-oxide nfet_g5v0d10v5 (jss 3.75e-4 A/m2, jsws 5.8e-11 A/m), which leave the ratio at 1.03 (ff_hot), 1.04 (tt) and 1.08 (ss_cold) in benches/pixel_loop.sp on the schematic.
