# Attempts on the device-stress rows

The rows device_stress (channel bench) and powerdown_stress (power-down bench)
hold every device within 1.98 V across any two of gate, source and drain. The
following table gives the attempts recorded so far, with the run of each. The
figures are the rows' worst values on the schematic, at 89 percent for the
channel.

| Attempt | Change | Kept | Worst after it | Record |
|---|---|---|---|---|
| 1 | Four changes at the comparator: no precharge on the latch's inner drains, 40 fF more on the preamplifier outputs, PMOS clamps on those outputs, neutralising capacitors from the latch clock | no | outn still peaked at 2.32 to 2.96 V at ff_hot, or the decision or preamplifier slowed past budget | doc/failures/latch-kickback-stress.md |
| 2 | Clock switch in each latch branch, the pair's sources on VSS | no | kick removed (outn 2.20 V at ff_hot), but 26 of 30 offset samples found no trip point | doc/failures/latch-kickback-stress.md |
| 3 | Cascoded preamplifier and a latch pair three times smaller | yes | comparator devices 1.89, 1.78 and 2.07 V at tt, ss_cold and ff_hot; the rows read 2.22, 2.00 and 2.44 V (channel) and 2.27, 2.04 and 2.49 V (power-down), set by the MSB plate driver | doc/failures/latch-kickback-stress.md, doc/failures/driver-track-kick.md |

With the comparator of attempt 3, the longer wake-up and the extracted DAC
merged, the clean-clone CI run of commit f5a4e94 reads device_stress as 2.44,
2.21 and 2.55 V at tt, ss_cold and ff_hot, and powerdown_stress as 2.43, 2.21
and 2.59 V, with the worst device in the plate drivers in every run.

The rows are not shown out of reach. At tt and ss_cold the worst device is
the MSB plate's pull-down, which a floating plate at VREF pushes 0.4 V past
VREF at the start of tracking; a fix is named in the failure note and has not
been tried. At ff_hot VDDA and VREF are 1.98 V, the limit itself, so any node
that overshoots a rail at all passes it: the logic buffers, the bias cell, the
vcm divider and the latch's outputs reach 1.98 to 2.12 V there.
