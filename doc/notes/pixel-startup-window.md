# Start-up window lost when the pixel gain rose

With the series native load and a 45 fF bootstrap capacitor, the amplifier output sat 179 mV above its equilibrium after the reset release at tt, outside the +150 mV start-up window, and benches/startup.sp ran out at 400 us. The reset switch on SENSE still injects about 24 mV, and the higher gain (9.3 against 7.5) and stronger bootstrap turned it into a larger output step. At 27 C the forward diode carries femtoamperes and cannot correct it, and the load gate relaxing through M3 moves the output by only 65 mV per millisecond.

The bootstrap capacitor is now about 20 fF and the load-gate preset switch M4 is 1 um wide. The load gate then keeps more of its reset charge at the release, and the output lands 96 mV above equilibrium at tt (scratch deck, schematic). Start-up takes 29.1 us at tt, 29.2 us at ss_cold and 67.5 us at ff_hot.
