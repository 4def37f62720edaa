# Low-threshold PMOS mirror lost its ratio in weak inversion

The first mirror of the V_GS over R reference used pfet_01v8_lvt of W 8 um and L 2 um at 0.9 uA. An output copy with 0.5 V more across it than the diode gave 1.5 times its nominal share at ss_cold, because the device sat in weak inversion, where drain-induced barrier lowering moves the current exponentially. The mirror devices are now W 4 um and L 4 um (moderate inversion, longer channel), and every copy stays within 3% of its ratio at every corner.
