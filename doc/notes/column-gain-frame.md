# Model and transistors disagreed by a drifting pedestal

The model bench first placed the transistor switching point 136 e- below the model's (385.6 against 522.1 e-, tt, schematic). The gain bench had taken the empty-row pedestal from pixel 0 in frame 4, two frames after the decision that the charge search makes in frame 2. In the first frames after the 50 ns start-up reset the pixel's output still drifts, so the empty-row step grew from +2.2 mV in frame 3 to +5.1 mV in frame 4 on the column line. The gain bench now compares pixel 0's hit row with pixel 1's empty row in the same frame, which removes the drift common to the frame, and gives the model the pedestal of that frame.
