# StrongARM decisions wrong under default transient tolerances

With a 1 ns time step and the default truncation tolerance (trtol = 7), ngspice stepped over the StrongARM's integration and regeneration in one or two points. Inputs of a few millivolts were decided with the wrong sign, in both directions, which first looked like memory in the set-reset latch and later like a 0.5 mV comparator offset.

Fix: the comparator and offset benches set trtol = 1. A latch bench then decided inputs of 0.5 mV correctly at every corner, as it did with a 10 ps maximum step, and the offset bench agrees with reltol = 1e-5 within 0.002 mV.
