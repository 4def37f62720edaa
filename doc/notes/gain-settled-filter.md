# Gain bench frames not settled

## Failure

The gain bench read its hit 1 us after the start-up preset's release, while the load gate and the filter node still recovered from it. Started instead at the operating point of a pixel reset to its own level (every RST asserted, PRST held off), the pixel was still not settled: the filter node moved by 2.3 to 2.5 mV at tt and ff_hot by the last reset before the hit on the refreshed pixel (`signoff sim signoff/vouscan.toml gain --corner C`, extracted discriminator), against the 1 mV that the bench allows.

## Cause

Between resets the filter node is fed only by the feedback device M5, so it settles at about the pixel output's level over a frame, not at its reset level, and its time constant is tens of microseconds at 27 C and far longer at 0 C. The output sits a few millivolts off its reset level after the reset's release, so the reset operating point is a few millivolts from the settled one, and no whole-column run is long enough to close the gap. The settled level matters for the empty row's pedestal: on the pixel with the load-gate feed the pedestal at tt was 0.67 mV from the reset operating point and 4.5 mV from the settled filter level.

## Fix

benches/gain.py runs short copies of the gain deck (one frame) with every filter node held at a chosen level for the operating point, and takes each node's change over the frame against its starting level. Two runs 5 mV apart give the slope of that change (about -0.04 per frame at tt and ff_hot on the refreshed pixel), and secant steps move the level until a run starts within 0.2 mV of the level at which the change is zero. The gain deck then starts every filter node there, and gain.unsettled_mv is the larger of the hit pixels' load-gate drift in the gain run and the filter nodes' distance from settled in the last short run. The model's spread deck takes its filter nodes the same way.

At the default tolerances the change over a frame near settled carried about 0.04 mV of numerical error, which that slope turns into about 1 mV, so the short runs take reltol 1e-4. A first version without the slope, which compared the filter node with the output's average over the frame, ignored the forward diode's current and read 1.4 mV from a node that barely moved.
