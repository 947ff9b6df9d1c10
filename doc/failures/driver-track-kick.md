# Floating MSB plate kicked above VREF at the start of tracking

With the comparator's kickback fixed, the largest device stress in the channel moved to the plate drivers: the MSB slice's pull-down (xs9.xmdn, drain on bot9) reads 2.44 V at tt and 2.55 V at ff_hot (clean-clone CI run of commit f5a4e94) against the 1.98 V of the device_stress row. A channel run at ff_hot and 50 percent that saved the plates, the top plate and gboost (`signoff sim signoff/ntcsar.toml channel --corner ff_hot --at rntc=10000`, with the cascoded comparator and the extracted DAC) shows the cause. At the start of tracking every plate floats, because drv_en has fallen half a cycle earlier, and gboost rises over about 10 ns. A plate pre-loaded to VSS turns its input switch on as soon as gboost passes one threshold, while a plate pre-loaded to VREF, whose switch has its source on vin, waits until gboost is a threshold above vin. The low plates (bot8 to bot0 at code 512) therefore rise first and lift the top plate from 1.03 to 1.27 V, and bot9, still floating at VREF, follows it to 2.28 V before its own switch pulls it down to vin.

The kick is there in every conversion whose plates sit on both rails, and at ff_hot, where VREF equals the 1.98 V limit, any upward kick of a plate at VREF passes the limit.

Fix: a PMOS beside each boosted NMOS input switch (xmswp in cdac_slice, 0.42 um wide, 1 um on bot9 and 0.5 um on bot8, later doubled on both), with its gate gtb falling through 420 kOhm of res_high_po from an inverter of track, so that it falls over about 10 ns as gboost rises. A plate at VREF then turns its PMOS on as early in the ramp as a plate at VSS turns its NMOS on. In a channel run at ff_hot and 89 percent (signoff sim, extracted DAC) the kick of bot9 fell from 2.55 to 2.36 V, and at tt the worst device moved to the MSB driver's nor2 stack node, which enb lifts to 2.18 V at wake-up while dac9 holds it floating. A 5 fF MIM from that node to VDDA holds it near VDDA. The clean-clone CI run of commit 8e6a62c then reads device_stress as 2.13, 1.97 and 2.33 V at tt, ss_cold and ff_hot, with the hold switch's boosted gate the worst device at tt and ff_hot. The code errors and wake-up times are unchanged, and alpha_variation is within 0.002 LSB of the run before. The rows stay listed (doc/attempts/device_stress.md).
