# Discriminator: auto-zero memory from VCM recovery

With three stages and every clamp returning to VCM, the autozero bench gave a memory of 0.96 mV at tt. The stage outputs had settled to within 1 mV by the end of auto-zero, but IN was still 0.28 mV below its read level after a full-scale row and 0.03 mV after an empty row. All clamp currents flow into VCM, whose source in the testbench is 5 kOhm with 2 pF, and the stages were still recovering late in the window. While G1A follows a moving VCM, CIN draws a current through the column line's source resistance, so IN carries an error of R_source x CIN x dVCM/dt. When the clamps open, IN returns to its true level and G1A moves by the same amount.

With VCM held by 50 Ohm the memory fell to about 0.03 mV, which confirmed the cause. The inner clamps (G2, G3, OUTP, OUTN) now return to VCL, a local lvt diode level, and only the two first-stage clamps draw from VCM. The memory is now 0.04 mV at tt.
