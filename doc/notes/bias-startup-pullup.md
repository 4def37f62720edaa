# Bias start-up pull-up stopped the ss runs

The first start-up circuit pulled its kick node up with a pfet_01v8 of W 0.42 um and L 20 um, gate at VSS. Every run at ss stopped before the operating point with a BSIM4 parameter check failure (Pclm negative in that length bin of the ss model). The pull-up is now a pfet_01v8 of W 0.42 um and L 8 um with its gate on VNG, which forms an inverter with MS2 and draws no static current once the reference is running.
