# Bias: no start-up on a supply ramp with pd low

## 1. Failure

The first start-up circuit precharged the kick node only while pd was high. When VDDA ramped from 0 V to the supply over 10 us with pd held low, kick rose to about 0.25 V and the bias stayed in its zero-current state at tt, ss_cold and ff_hot.

## 2. Cause

With pd low the precharge pfet is off, and nothing else pulls kick high. Only junction and overlap coupling followed the ramp.

## 3. Fix

A 4 x 4 um cap_mim_m3_1 (about 34 fF) from kick to VDDA now lifts kick with the supply, to 0.6 to 0.9 V, and the bias starts. The discharge device was widened to W = 1 um, L = 1 um so that the larger node still clears within 35 to 60 ns of release, and the kick device was made L = 4 um long to keep the start-up peak near four times the final current. The bias also starts on a 1 ms ramp with pd low at tt, ss_cold and ff_hot. Coupling lifts kick only while the ramp current through the capacitor exceeds the leakage of the discharge device, so much slower ramps rely on pd being high at power-up.
