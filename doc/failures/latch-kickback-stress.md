# Latch kickback lifts the preamplifier outputs above VDDA

The device-stress row of the channel bench found 2.55 V across the preamplifier's input pair at ff_hot (outn minus tail). With the preamplifier saturated by a large trial (outn at VDDA through its 90 kOhm load), the StrongARM latch precharges at the falling cmp_clk edge. Its input pair's source and drains rise by more than 1 V, and their gate capacitance lifts outn to 3.08 V for about 10 ns. The same edge puts up to 3 V on the latch input gates.

Tried, on the comparator bench at ff_hot and ss_cold:
- Without the precharge devices on the latch's inner drains, outn peaked at 2.62 V. Decision times were unchanged.
- With 40 fF more on each preamplifier output as well, outn peaked at 2.39 V, but the preamplifier time constant grew to 6.4 ns at ss_cold, over its 5 ns budget.

Neither change was kept. The fix still to be made is an isolating stage or a smaller latch pair with more preamplifier gain. Until then the row device_stress is listed in signoff/pending with its figures.

A third try put a PMOS clamp (1/0.25 um, gate and drain on VDDA) on each preamplifier output. At ff_hot outn still reached 2.96 V, because the kick is over within about 1 ns, and the clamps' leakage halved the preamplifier gain to 4.2. It was not kept either.

A fourth try added neutralising capacitors from the latch clock to each latch input, so that the clock's falling edge pulls the inputs down as the precharge kicks them up. With 9 fF each, outn still peaked at 2.69 V at ff_hot. With 22 fF each it peaked at 2.32 V, but the rising clock edge then lifted both inputs to 2.04 V at ss_cold, the decision there slowed to 12.8 ns, and the preamplifier time constant reached 5.2 ns. This change was not kept either.
