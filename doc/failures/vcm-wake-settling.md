# vcm still rising at the first sample after wake-up

At ss_cold and 5 percent the first code after wake-up was 53 against x = 51.2, an error of 2.30 LSB, while every later code was within 0.5 LSB; the first settled code came 4.75 us after release. A channel run that saved vcm, top, hold, vin and nbias (`signoff sim signoff/ntcsar.toml channel --corner ss_cold --at rntc=526.3`, commit fad12fe) showed the cause. The first tracking moves the plates from the kept code (mid-scale after reset) to vin, and the closed top switch passes that charge into vcm, which fell from 0.71 to 0.55 V. The fast mode then had four cycles (0.5 us, about 1.4 of its time constants) before it ended at the sampling instant, so vcm was at 0.729 V and still rising at 0.81 mV/ns when top and hold were sampled, and it went on settling through the slow divider for several microseconds. vin and nbias were settled.

Fix: the fast divider has twice its conductance (17x the slow string's segment width, 52 uA while fast is high), and the first tracking after wake-up lasts ten cycles instead of four, with fast high until the sampling instant. The first code now comes 28 cycles (3.50 us) after release. In the same run after the fix vcm rose at 3.4 mV/us over the 20 ns before the first sample, and the first code was 51 (0.30 LSB). A channel that converted 911 at 89 percent and wakes at 5 percent (wake_far bench, far = 5) gave the same first code at ss_cold.

vcm_first_mv reads 2 to 11 mV because vcm moves on after the fast divider turns off. The slow divider's own value is lower, since it carries the top switch's boost charge each cycle through 150 kOhm, and it settles over about 4 us. The later codes show no effect of that drift.
