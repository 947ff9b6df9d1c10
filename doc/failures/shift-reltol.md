# Alpha scattered by the simulator's tolerance

The known-answer runs of the shift bench on the schematic array (make alpha-known, commit ac6f88a) read alpha within 0.05 LSB of 61 and 62 at most levels, but 60.94 at ss_cold and 89 percent, and a peak-to-peak spread of 0.052 LSB at ss_cold and ff_hot, over the 0.05 LSB limit of alpha_variation. The same run at tt with reltol 1e-5 moved single levels by up to 0.011 LSB (60.984 against 60.995 at 27 percent) and cut the spread from 0.016 to 0.004 LSB. The 75 uV that 0.05 LSB is at the top plate is below what reltol 1e-4 resolves on nodes near 1 V.

Fix: the shift bench runs at reltol 1e-5, which costs 14 % more time, and its convergence check compares that with 1e-6.
