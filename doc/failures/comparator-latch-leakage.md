# Latch leakage at ff_hot

With an L = 0.15 um clocked tail and L = 0.15 um buffers and set-reset gates, the latch drew 0.56 uA from VDDA at ff_hot with the clock stopped, in both phases. The latch stays powered in power-down, so this came off the 3 uA power-down limit.

Fix: the tail is 4/0.5 um and every logic device has L = 0.5 um. The idle current is 1.2 nA at ff_hot, and the decision with 0.5 LSB takes 4.4 ns at ss_cold.
