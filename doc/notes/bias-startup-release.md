# Start-up row missed during the second-round pixel change

With an intermediate second-round pixel (two native loads, 9.4 uA, reset device M4 of W 0.42 um and bootstrap capacitor C1 of 4.5 um by 4.5 um), the release of PRST pulled SENSE down by about 22 mV and the amplifier output jumped by about 180 mV, taking the load gate to 1.29 V. The output then stayed outside the window for the whole 400 us run at tt and ss_cold, whatever VRST the bias block gave (RRST from 150 um to 450 um). The cause was the pixel's release transient, and the pixel's next revision (M4 of W 1 um, C1 of 3 um by 3 um) removed it. RRST was then centred in the window where every corner meets the row (about 230 um to 280 um, failing at 165 um at ff_hot and at 330 um at tt), at 255 um.
