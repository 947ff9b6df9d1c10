# Power-down current of 8.4 uA at ff_hot

The first powerdown bench read 8.4 uA at ff_hot against the 3 uA limit. Per-block supply sources in a development copy of the channel showed:

| Block | Current |
|---|---|
| Logic buffers | 3.1 uA |
| Plate drivers, VDDA | 2.4 uA |
| Plate drivers, VREF | 2.1 uA |
| Latch | 0.56 uA |
| Top switch | 0.22 uA |

Almost all of it was subthreshold current in 0.15 um PMOS devices with the supply across them. A pfet_01v8 of 1 um leaks 206 nA at 0.15 um and 35 pA at 0.25 um (ff_hot, 1.98 V, operating point of a development deck).

Fix: every PMOS of the drivers, the logic buffer, vcm's inverter and the bootstrap's logic is 0.25 um long, with the driver widths raised by 1.6 to keep their resistance. The latch and top switch were given longer devices as well (their own failure notes). The row now reads 0.042 uA at ff_hot.
