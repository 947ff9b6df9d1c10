# Device stress at ss_cold met by the 50 percent level's code

At 50 percent x is 512.00 LSB, on a code edge. Before the vcm change the channel read it as 512, 573 and 512 at ss_cold, and device_stress read 1.83 V there. After the change, whose offset moved the inputs about 0.12 LSB lower at ss_cold (doc/failures/vcm-boost-load.md), the same level read 511, 572 and 512, and device_stress read 2.02 V, from drain to source of bot8's PMOS driver (xch.xdrv.xs8.xmdp), with the active current 20.4 uA instead of 18.5 uA.

The event belongs to the codes, not to the vcm change. The circuit of commit 3ab8260, run at ss_cold with rntc = 9992 Ohm (x = 511.79 LSB), read 511, 572 and 511 and gave 2.02 V on the same device and 20.3 uA (schematic, extracted DAC). The pre-load after a shifted 572 is 511, which takes bot9 to VSS and bot8, bot7, bot6 and bot1 to VREF at one edge, while 573 pre-loads 512 and leaves bot9 to bot6 where they are. The stress records name the pre-load switching the MSB against the other plates as the worst event at tt; the instant of the 2.02 V peak was not located in these runs.

Rerun with the plates and the top plate written out (ss_cold, rntc = 10000 Ohm, after the vcm change), the event is the pre-load at 6.25 us. bot9 falls through its 2 um NMOS faster than bot8, bot7, bot6 and the shift plate rise through their PMOS, so the floating top plate falls from 0.83 to 0.09 V and pulls bot8 to -0.39 V against its PMOS, which is already on. With the MSB's NMOS at half width the fall lagged and the rising plates were kicked above VREF instead (the earlier note beside the slice), so the width is a balance between the two.

Fix: the MSB's pull-down is 1.8 um. The following table gives device_stress at the pre-load level for three widths (signoff sim channel, one level each, schematic with the extracted DAC, on the merged power-on start; tt and ff_hot at rntc = 9992 Ohm, whose codes pre-load 511 there).

| MSB NMOS | ss_cold, 10000 Ohm | tt, 9992 Ohm | ff_hot, 9992 Ohm |
|---|---|---|---|
| 2 um | 2.017 V, xs8.xmdp ds, 6.26 us | 1.949 V | 2.180 V |
| 1.8 um | 1.843 V, xs8.xmdp ds, 6.26 us | | 2.196 V |
| 1.7 um | 1.830 V, xboot.xmhq1 gs | 1.948 V | 2.213 V |
| 1.4 um | 1.827 V, xboot.xmhq1 gs | 1.971 V | 2.347 V, xs9.xmdn ds |

At 1.4 um the MSB lags at ff_hot and bot9 is kicked 0.37 V above VREF. 1.8 um takes the ss_cold event 140 mV under the limit and costs 16 mV at ff_hot, where the row is missed in any case.
