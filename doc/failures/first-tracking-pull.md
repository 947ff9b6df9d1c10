# The first tracking after wake-up lifts the top plate and the plates at VREF

The first tracking after wake-up moves the plates from the kept code to vin. Their charge goes into the top plate and, through the closed top switch, into vcm, which rose from 0.92 to 1.21 V in the power-down bench at tt and full scale. A plate already at VREF, with vin at VREF too, was only loosely held while that happened: its boosted NMOS needs gboost a threshold above vin, and its PMOS needs gtb about 1 V below vin. bot9 went to 2.15 V, the worst device of powerdown_stress at tt (power-down bench at tt and full scale, deck rerun with every saved node written out).

Fix: gboost rises more slowly, so the plates move while the held plate's switches are on. Its resistor is 1.7 MOhm of res_xhigh_po instead of 420 kOhm of res_high_po: at tt gboost passes 0.6 V 10 ns after track rises and 2.5 V after 54 ns (power-down bench). gtb's resistor is three 300 um sections of res_high_po, so that it passes 0.8 V after 22 ns. A PMOS from VDDA on gtb, gated by track, returns gtb to VDDA within 0.4 ns when tracking ends, 63 ns before the drivers are enabled. The MSB's track PMOS is 4 um wide and bot8's 2 um. The power-down bench at tt then reads 1.97 V, with bot9 no longer among the worst devices.

The first version of this fix lengthened gboost's res_high_po three times. Because that resistor's capacitance grows with its length and hangs on the boosted node, it cut the boost from 1.50 to 1.27 V above vin at the sampling instant; the MSB plate was still 0.8 mV from vin there at mid-scale, and the sampler's transfer bowed 0.50 LSB peak to peak against 0.38 before (the model's front-end block run at tt). res_xhigh_po gives the resistance in a sixth of the length, and the bow is 0.37 LSB.

Tried and not kept: the MSB and bot8 drivers at half width, against the kick of bot6 in the ordered entry. The MSB's falling edge then slews for about 10 ns and lags the other plates at the pre-load 572 - 61 = 511, which lifted the top plate 0.5 V and bot9 to 2.08 V. A 1 um NMOS on bot7 and bot6 holds those plates instead. A vcm decoupling capacitor of 11 pF instead of 7.7 pF moved the bench's worst figure by 3 mV and was not kept.
