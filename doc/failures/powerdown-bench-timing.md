# Power-down bench left behind by the longer wake-up

After the first tracking after wake-up grew by six cycles, the clean-clone CI run on commit 17524fc read powerdown_top_min as -0.38 V at ss_cold and full scale. The bench still asserted PD 2.75 us plus seven cycles after release, which now falls in cycle 1 of the shifted conversion instead of cycle 7, and its top-plate window, which opened at that old instant, took in the MSB trial of a shifted conversion of a full-scale input. There the top plate sits 572 LSB below vcm by design; the conversion itself was unchanged.

Fix: PD at 3.5 us plus seven cycles after release, the top-plate window from that instant, and the clock stopped at 8.25 us, 1 us after READY falls (7.25 us). At ss_cold and ff_hot the top plate then stays at or above 0 V through the entry.
