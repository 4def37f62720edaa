# Discriminator: second stage not recovered when the inner clamps open

With 400 fF coupling capacitors between the second stage and the latch inputs (CC2A, CC2B at 14 x 14 um), the autozero bench gave a memory of 0.366 mV at tt (schematic, `signoff sim signoff/vouscan.toml autozero --corner tt`). After a full-scale row the second stage's output difference was still 7.6 mV away from its settled value when AZ2 fell at 50 ns, and it moved by a further 9.2 mV once the latch inputs were released (scratch deck on the same testbench). During auto-zero the latch inputs are clamped, so the whole of CC2 loads a diode of about 20 uS, a time constant of about 22 ns against a window of 50 ns that also has to absorb the slew of the starved side.

CC2 was reduced, with the latch input pair taken at 8 / 2 um in a scratch copy of the latch netlist: 10 x 10 um gave 0.168 mV and 8 x 8 um 0.029 mV at tt (scratch configuration, autozero bench). At 8 x 8 um (about 130 fF) the division against the latch input is still 0.81 to 0.83 over the corners and the net gain from the first-stage gates to the latch inputs is 17 to 19 (scratch deck, 1 mV step). CC2 is now 8 x 8 um.
