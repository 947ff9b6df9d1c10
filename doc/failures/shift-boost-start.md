# Alpha spread of 0.56 LSB at ss_cold from the bench's start

The shift bench read alpha_pp of 0.556 LSB at ss_cold, against 0.11 at tt and 0.03 at ff_hot. Its plain reads sat at the code's own value at every level, as if no residue had been sampled. The bench started from an operating point with top_samp high, so the top switch's boost capacitor was never charged. Its gate was only 0.54 V above vcm at ss_cold, and the top plate could not settle before the first sampling instant.

Fix: the bench holds top_samp low for the first 20 ns, as after any conversion, so the boost capacitor starts charged. alpha_pp then read 0.026, 0.032 and 0.023 LSB at tt, ss_cold and ff_hot. The channel bench wakes from power-down, where the gate rides up with vcm, and was not affected in the same way.
