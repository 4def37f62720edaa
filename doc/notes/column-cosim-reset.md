# A reset run loses the co-simulated sequencer

The first gain bench ran the hit and the empty case as two transients in one deck, with `alterparam` and `reset` between them. The second transient printed "mismatched XSPICE/co-simulator input counts: 2/0" and its measures failed, because `reset` re-creates the d_cosim instance without reconnecting Icarus. The gain bench now takes both cases from one transient: a hit on pixel 0 and an empty row on pixel 1 of the same frame. The model's charge search runs one ngspice process for each probe for the same reason.
