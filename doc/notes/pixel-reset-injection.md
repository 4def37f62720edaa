# Start-up preset left SENSE far below equilibrium

A reset of SENSE to VRST, set 40 mV below equilibrium, left SENSE 64 mV low at tt after release, because the reset switch adds about 25 mV of charge injection. The amplifier output then sat 160 mV above its operating point with the input current near 1 uA, and the thick-oxide forward diode, which carries femtoamperes at 27 C and below, would have needed seconds to correct it. The load gate was preset to VLOAD while the output was at its reset level and then followed the output through the bootstrap capacitor, which moved the load current as well.

The reset now connects SENSE to the amplifier output (M7), so each pixel resets to its own input V_GS without replica mismatch, and the output and load gate are preset within a few millivolts of their operating values. VRST presets the filter node about 75 mV (tt) to 95 mV (ff_hot) above the output equilibrium, which drives the forward diode after release. The release injection (17 to 30 mV on SENSE) remains. It is corrected within 83 us of the supply ramp at ff_hot. At tt and ss_cold it leaves the output 120 to 130 mV above equilibrium, where the conversion gain is within 6% of its settled value and the drift is below 0.5 e- a frame (scratch deck, schematic).
