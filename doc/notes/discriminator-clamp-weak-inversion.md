# Discriminator: lvt clamps in weak inversion at ss_cold

With nfet_01v8_lvt clamps (W 0.42 um, L 0.15 um) on the first- and second-stage gates, the autozero bench gave a memory of 0.298 mV at ss_cold (schematic, `signoff sim signoff/vouscan.toml autozero --corner ss_cold`), against 0.018 mV at tt. The clamp levels VL1 and VL2 sit at 0.86 V at ss_cold, so a clamp with its gate at 1.62 V has a V_GS of 0.76 V against a threshold of 0.82 V raised by the body effect. In a scratch deck on the same testbench the first-stage gates still differed by 5.2 mV at the end of AZ1 after a full-scale row, against 3 uV after an empty row.

The first- and second-stage clamps are now native nfet_03v3_nvt devices (W 0.42 um, L 0.5 um), whose threshold at ss_cold is about 0 V at that level, so that they conduct at about 130 uS with a V_GS of 0.76 V and stay off by 0.8 V with the gate at VSS. The memory at ss_cold fell below the bench's 1.2 uV resolution (0 mV printed). The latch-input clamps return to VCM at about 0.5 V and stay nfet_01v8_lvt.
