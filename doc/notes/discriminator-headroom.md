# Discriminator: diode-loaded stage without headroom

With plain diode-connected NMOS loads, a PMOS pair whose gates sit at VCM (0.5 V) gave a stage gain of 1 to 4.6 instead of 5 to 6. A pfet_01v8 pair needs about 1 V of source-gate voltage, so its tail was left with 75 mV at ss_cold and fell into triode. A pfet_01v8_lvt pair fixed the tail, but a diode load sized for a gain of 5.5 needs about 0.4 V of overdrive and pushed the drains to within 0.14 V of the sources, so the pair itself was in triode (gain 1.2 at tt).

Each load is now a diode in parallel with a cross-coupled pair that cancels about 80% of its transconductance. The output common mode stays near 0.7 V with a gain of 5 to 6, and because the cross-coupled devices are smaller than the diodes the stage never latches. The cost is load noise: the load transconductance is about twice the pair's, so the stage's input-referred thermal noise is about twice that of a pure diode load of the same gain.
