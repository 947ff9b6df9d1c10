# Reset case of the power-down bench read nothing

The first reset case of the power-down bench (entry = 1, signoff sim at tt and 89 percent) ran PD, not RST_N, and then its READY measure failed. Two causes. The times of the RST_N and PD edges came from .param lines derived from entry, and those are evaluated where they stand, before the run's own value of entry, which signoff appends, is read, so entry was 0 for them. And READY pulses high for 63 ns at the start of every run, because the logic's outputs are unknown until its first falling clock edge clears them, so `fall=1` found that pulse.

Fix: the edge times are written as expressions of entry in the source lines themselves, and the READY measure takes the last fall. The reset case then read the ordered entry at 6.38 us with the top plate at or above 0 V.
