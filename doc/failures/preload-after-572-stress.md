# Device stress at ss_cold met by the 50 percent level's code

At 50 percent x is 512.00 LSB, on a code edge. Before the vcm change the channel read it as 512, 573 and 512 at ss_cold, and device_stress read 1.83 V there. After the change, whose offset moved the inputs about 0.12 LSB lower at ss_cold (doc/failures/vcm-boost-load.md), the same level read 511, 572 and 512, and device_stress read 2.02 V, from drain to source of bot8's PMOS driver (xch.xdrv.xs8.xmdp), with the active current 20.4 uA instead of 18.5 uA.

The event belongs to the codes, not to the vcm change. The circuit of commit 3ab8260, run at ss_cold with rntc = 9992 Ohm (x = 511.79 LSB), read 511, 572 and 511 and gave 2.02 V on the same device and 20.3 uA (schematic, extracted DAC). The pre-load after a shifted 572 is 511, which takes bot9 to VSS and bot8, bot7, bot6 and bot1 to VREF at one edge, while 573 pre-loads 512 and leaves bot9 to bot6 where they are. The stress records name the pre-load switching the MSB against the other plates as the worst event at tt; the instant of the 2.02 V peak was not located in these runs.

The row device_stress holds at ss_cold only for inputs whose shifted code does not pre-load 511 or a similar MSB transition. It is missed at ff_hot in any case and stays in signoff/pending. A fix belongs with the plate drivers and was not attempted here.
