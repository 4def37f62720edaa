# Column bench: probes of the extracted latch

With the latch drawn and simulated as extracted, the column bench stopped with "no such vector split": signoff had rewritten the probe v(xcol.xlat.op) into v(xcol.xlat_op), a name that the netlist does not have (`signoff sim` of the column bench at tt with the latch's layout key).

The sign-off command rewrites the probes of an extracted cell's inner instances for its flat netlist, and it finds the instances of a drawn cell by the cell's name at the end of an instance line. The column bench named its latch clock line `latch`, so the line that instantiates the whole column (xcol ... thr latch thrh thrl hit column) looked like an instance of the latch, and every probe below xcol was rewritten. The bench's latch clock line is now named `strobe`, and the probes keep their names; the column's own port is still LATCH. The same bench at tt then gave 0 wrong decisions, 176.98 ns and 199 uW with the extracted latch.

A net of a bench must therefore never carry the name of a drawn cell.
