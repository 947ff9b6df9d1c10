# Offset read from a pulse on out

The first offset bench took the first rising crossing of out on the up ramp. When a low decision repeats a low one, both StrongARM outputs fall together before one recovers, both set and reset go active, and out pulses high for up to 6 ns. The bench took that pulse for the change of decision and read the offset one ramp step early, -0.5 mV instead of -0.2 mV.

Fix: the offset bench reads each decision 40 ns after its clock edge, and the comparator bench times the last crossing of out within the clock-high phase. The logic samples the comparator at the next rising clock edge, so the pulse does not reach a code.
