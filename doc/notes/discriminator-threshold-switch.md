# Discriminator: threshold switch off at mid-rail

At ss_cold the autozero bench gave a memory of 7.6 mV. The reference node, switched between THRH and THRL at 0.9 V, had not settled by the end of auto-zero (8 mV off after a full-scale row). With a 1.62 V supply the pfet_01v8 of the transmission gate does not conduct at 0.9 V, and the nfet_01v8 is barely on.

The threshold switches are now nfet_01v8_lvt (1/0.15) and pfet_01v8_lvt (2/0.35). The reference node settles within 10 uV and the ss_cold memory fell to 0.03 mV.
