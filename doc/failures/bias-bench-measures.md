# Bias: bench measures that found nothing

## 1. Failure

After the start-up circuit was changed, benches/bias.sp stopped giving figures at every corner. The sign-off run reported that the measure tpeak had found nothing and that other figures rested on it.

## 2. Cause

The time of the peak was measured as the time when the mirror current crossed its own maximum. The maximum falls on a simulated point and is never crossed, so the measure found nothing once the waveform changed. The last exit from the 2 % band was also a crossing measure. For a bias that never starts, the current is close to zero everywhere and such a measure can fail, which voids the run instead of printing the run length.

## 3. Fix

The peak time is taken with max_at. The band exit is found without meas, as the last sample outside the band, interpolated to the band edge. The figures were checked against a numpy computation on the written waveforms at tt, ss_cold and ff_hot, and on synthetic mirror currents with known answers. A 10 uA exponential rise with a time constant of 100 ns gives start_us = 0.3912 (0.1 ln 50), and 200 ns gives 0.7824. A fall from 20 uA gives 0.3912 too. A ringing current gives 0.6163, as computed in numpy. A current of 1 uA, and one still rising at the end of the run, give 4 (the run length after release).
