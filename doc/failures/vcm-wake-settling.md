# vcm still rising at the first sample after wake-up

At ss_cold and 5 percent the first code after wake-up was 53 against x = 51.2, an error of 2.30 LSB, while every later code was within 0.5 LSB; the first settled code came 4.75 us after release. A channel run that saved vcm, top, hold, vin and nbias (`signoff sim signoff/ntcsar.toml channel --corner ss_cold --at rntc=526.3`, commit fad12fe) showed the cause. The first tracking moves the plates from the kept code (mid-scale after reset) to vin, and the closed top switch passes that charge into vcm, which fell from 0.71 to 0.55 V. The fast mode then had four cycles (0.5 us, about 1.4 of its time constants) before it ended at the sampling instant, so vcm was at 0.729 V and still rising at 0.81 mV/ns when top and hold were sampled, and it went on settling through the slow divider for several microseconds. vin and nbias were settled.

Fix: the fast divider has twice its conductance (17x the slow string's segment width, 52 uA while fast is high), and the first tracking after wake-up lasts ten cycles instead of four, with fast high until the sampling instant. The first code now comes 28 cycles (3.50 us) after release. In the same run after the fix the first code was 51 (0.30 LSB), and vcm moved by 3.1 mV/us just before the first sample. Over the channel runs at every level and corner and the wake_far runs (kept code 911 woken at 5 percent, and 51 woken at 89 percent) the first code is never worse than the later ones, the slope before the first sample is within 3.2 mV/us, and the settled code comes 3.50 us after release.

vcm_first_mv reads 2 to 21 mV, against vcm at the end of the record, because vcm moves on after the fast divider turns off. The slow divider settles lower, since it carries the top switch's boost charge each cycle through 150 kOhm, and it takes about 4 us to get there. The later codes show no effect of that drift, because top and hold sample it together.

At 89 percent after a sleep at 5 percent the codes read one lower (910, 971, 910) than in the channel bench (0.86 LSB). The first tracking from the kept code 51 draws about 0.8 mV from the 10 nF divider node, which recovers over its 89 us time constant. That is twice the mid-scale pull that the error budget allows for and it is within the 2 LSB of the wake-up row.
