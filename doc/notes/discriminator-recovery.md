# Discriminator: slow recovery after a full-scale row

The first autozero run gave a memory of 1.23 mV at tt. After a 200 mV fall of IN, the stage 1 output difference was still 5 mV at the end of auto-zero and stage 2 was 10 mV off. During auto-zero the far side of each coupling capacitor is clamped, so the whole capacitor (then 100 fF) loaded a stage output of about 10 uS, a time constant of 12.5 ns against the 50 ns window.

The first coupling capacitor was reduced to 70 fF, and the stage currents were raised to 15 uA and 10 uA. Both outputs now settle to within 0.15 mV by the end of auto-zero.
