# VLOAD replica read high with a diode-connected load

A replica with the native load diode-connected above the input copy gave VLOAD 70 to 100 mV above the value that holds the pixel at 5 uA. The replica load ran at a V_DS of about 0.25 V, while the pixel's load has its drain at VDD, and the short native device loses that much V_GS to drain-induced barrier lowering. The load copy now has its drain at VDD, and a copy of the input device (MN15) compares the stack current with MP11 and sets the load gate. A first version of that copy at W 0.42 um saved 4 uA but its ratio to the 1.6 um device moved with the corner (stack current 3.2 to 7.1 uA). The input copy is now two units of W 0.8 um and MN15 is a third, so the ratio stays at two over the corners, and a native cascode stack (MN16A, MN16B) holds MN15's drain near SREP.
