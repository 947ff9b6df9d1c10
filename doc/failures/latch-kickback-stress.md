# Latch kickback lifts the preamplifier outputs above VDDA

The device-stress row of the channel bench found 2.55 V across the preamplifier's input pair at ff_hot (outn minus tail). With the preamplifier saturated by a large trial (outn at VDDA through its 90 kOhm load), the StrongARM latch precharges at the falling cmp_clk edge. Its input pair's source and drains rise by more than 1 V, and their gate capacitance lifts outn to 3.08 V for about 10 ns. The same edge puts up to 3 V on the latch input gates.

Tried, on the comparator bench at ff_hot and ss_cold:
- Without the precharge devices on the latch's inner drains, outn peaked at 2.62 V. Decision times were unchanged.
- With 40 fF more on each preamplifier output as well, outn peaked at 2.39 V, but the preamplifier time constant grew to 6.4 ns at ss_cold, over its 5 ns budget.

Neither change was kept. The fix still to be made is an isolating stage or a smaller latch pair with more preamplifier gain. Until then the row device_stress is listed in signoff/pending with its figures.

A third try put a PMOS clamp (1/0.25 um, gate and drain on VDDA) on each preamplifier output. At ff_hot outn still reached 2.96 V, because the kick is over within about 1 ns, and the clamps' leakage halved the preamplifier gain to 4.2. It was not kept either.

A fourth try added neutralising capacitors from the latch clock to each latch input, so that the clock's falling edge pulls the inputs down as the precharge kicks them up. With 9 fF each, outn still peaked at 2.69 V at ff_hot. With 22 fF each it peaked at 2.32 V, but the rising clock edge then lifted both inputs to 2.04 V at ss_cold, the decision there slowed to 12.8 ns, and the preamplifier time constant reached 5.2 ns. This change was not kept either.

## Structural fix

After the four tweaks the comparator was changed in structure. Two structures were simulated, and the second was kept. Every figure below is from the schematic.

The first structure moved the clock switch from the common tail to each branch, between the input pair's drain and the cross-coupled nfet, with the pair's sources on VSS, so that the pair's source and drain no longer rise at precharge. It removed the kick (outn peaked at 2.20 V on the comparator bench at ff_hot, from a DAC step, against 3.08 V). It was not kept, because the pair then works in triode behind the switch (its drain never rose above 0.18 V) and the switch's mismatch sets the trip point. In `signoff sim signoff/ntcsar.toml offset --corner tt --samples 30 -j 2`, 26 of the 30 samples found no trip point within the bench's 6 mV ramp, and one sample stayed low with the preamplifier outputs 60 mV apart.

The kept structure is the StrongARM latch with its common tail, behind a cascoded preamplifier:

- Preamplifier: a standard-Vt cascode (5/0.5 um, gate on VDDA) on each pair drain isolates the pair from the outputs, so the kick and the DAC steps reach only the cascode's drain. A 34 fF MIM on each pair drain holds that node below VDDA when the input steps at power-up while the cascode is off. At ss_cold the pair keeps 0.50 V and the cascode 0.50 V of VDS (pair drains at 0.78 V, outputs at 1.28 V, tail at 0.28 V).
- Latch: the input pair is three times smaller (2.7/0.5 um instead of 8/0.5 um). The cross-coupled pairs are 1/0.5 um instead of 2/1 um, with 14 fF of MIM on the pair's drains and 27 fF on the StrongARM outputs. The NAND set-reset latch, whose stacked nodes swung 0.3 V below VSS, was replaced by minimum output buffers driving nfet pull-downs into a pair of cross-coupled inverters.

The following table gives the figures before and after. Comparator and offset figures come from `signoff sim signoff/ntcsar.toml comparator --corner C -j 2` and the offset command above. The stress of the comparator's own devices comes from the channel bench's decks of `signoff sim signoff/ntcsar.toml channel --corner C --at rntc=80910 -j 2`, rerun with every device pair listed. The offset and power-down figures before the change are those of the README's results (commit ebbfcca); the others before the change were run here on fad12fe.

| Figure | Corner | Before (fad12fe) | After |
|---|---|---|---|
| Largest stress, preamplifier devices | tt, ss_cold, ff_hot | 2.30, 2.03, 2.56 V | 1.81, 1.63, 1.99 V |
| Largest stress, latch devices | tt, ss_cold, ff_hot | 2.11, 1.95, 2.25 V | 1.89, 1.78, 2.07 V |
| Peak of outn | tt, ss_cold | 2.70, 2.30 V | 2.47, 2.05 V |
| Decision, 0.5 LSB | tt, ss_cold, ff_hot | 2.51, 4.20, 1.82 ns | 2.31, 3.27, 1.87 ns |
| Preamplifier gain | tt, ss_cold, ff_hot | 9.5, 8.6, 10.0 | 10.6, 9.5, 11.3 |
| Preamplifier time constant | tt, ss_cold, ff_hot | 2.1, 2.4, 2.0 ns | 0.83, 0.99, 0.87 ns |
| Offset, mean minus and plus 3 sigma, 30 samples | tt | -4.88 to 4.12 mV | -5.30 to 4.89 mV |
| Power-down current | ff_hot | 0.042 uA | 0.043 uA |

The preamplifier's figure after the change is its power-down nfet, whose gate follows pd_a 13 mV above VDDA. Its input pair now sees at most 1.57 V at tt and 1.71 V at ff_hot. The latch's figure at ff_hot is the StrongARM outputs rising 0.09 V above VDDA as the precharge pfets release at the clock edge. The conversion is unchanged: at tt and 89 % the codes are 910, 972, 911 and 972, as before the change.

The rows device_stress and powerdown_stress stay missed, from other blocks. With the comparator fixed the channel bench reads 2.22 V at tt, 1.995 V at ss_cold and 2.44 V at ff_hot (89 %), and the power-down bench up to 2.27, 2.04 and 2.49 V. The worst device is in the DAC drivers (xs9.xmdn and xs9.xmkp) at every corner. At tt the top switch (2.13 V) and the bootstrap (1.99 V) are over as well, and at ff_hot the logic buffers, the bias cell and the vcm divider reach 1.98 to 2.12 V, because a switching node that overshoots VDDA at all passes the limit when VDDA is 1.98 V.
