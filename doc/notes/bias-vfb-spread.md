# VFB spread stretched the ff_hot start-up

With VFB taken from the feedback copy on a node lowered by a resistor drop, the feedback device in the pixel conducted 3.5 nS at tt, 12.5 nS at ss_cold and 0.9 nS at ff_hot, and the pixel took 276 us to settle at ff_hot. The resistor drop rises with temperature, which adds to the spread of the feedback device's own gate voltage. Most of the drop is now a native diode (MN17), whose V_GS falls with temperature and fast process, and RFB only centres VFB at tt. The conductance is now 3.9, 1.2 and 6.8 nS.
