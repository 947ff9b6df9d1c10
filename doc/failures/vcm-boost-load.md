# vcm pulled down in operation by the switches' boost base

In the channel runs of commit 3ab8260 (schematic, extracted DAC), vcm read 0.9317, 0.9138, 0.9044 and 0.8993 V at the four sampling instants after release at tt and 50 percent, still falling, while the architecture asks for vcm within 2 mV of its value in operation and still at the first sample. vcm_first_mv, taken against the last sampling instant of the record, read 22 to 35 mV over the channel and far-end runs at tt, ss_cold and ff_hot. The fast mode had settled the first tracking's pull: vcm moved by 0.1 mV/us before the first sample at tt.

The cause is the top and hold switches' bootstrap. At each closing edge the boost base rises from VSS to vcm through xmtn, and it takes the charge of xcbase and of the boost capacitor in series with the gate load from vcm. vcm fell by 18 mV within 2 ns of every closing (7.8 pF, so about 0.14 pC), and at 500 kS/s the slow divider, 150 kOhm at vcm, supplies it about 30 mV below the fast divider's value, with a time constant of a few microseconds. The hold capacitor samples the same vcm, so the codes moved little, but the vcm kick at the sampling edge grew from one conversion to the next.

Fix: the boost base is charged from vboot, a second divider in the vcm cell (23 segments of 0.35 x 56 um, 1.5 uA, 2 pF), and the vcm divider is 1.5 uA, so the supply current of the two is that of the former one. vboot follows vcm through an LVT NMOS while fast is high, so that the switches are driven as before at wake-up and in the ordered power-down entry, and vboot has its own clamp in power-down. The slow vcm divider has a header and a footer sized so that its ratio sits within 0.7 mV of the fast divider's at tt, ss_cold and ff_hot (operating point of the cell alone). With its header alone it sat 3.4 mV above the fast one at tt, and the former 3 uA divider sat 0.2 mV above at tt, 2.4 mV above at ss_cold and 2.6 mV below at ff_hot. vboot's 2 pF hangs on vcm during wake-up and slowed the fast mode, which left vcm moving by 12.6 mV/us at the first sample at ss_cold after a far-end wake at 5 percent. The fast divider's segments, header and footer are therefore 1.2 times wider, and the same case then read 5.8 mV/us (8.2 before the change), with vcm 0.4 mV from its value at the last sample.

With the fix, vcm read 932.0, 932.1, 932.6 and 932.3 mV at the four sampling instants at tt and 50 percent, and vcm_first_mv reads -0.9 to 1.1 mV over the channel runs at four levels and the far-end runs, at tt, ss_cold and ff_hot. The slope before the first sample is at most 5.8 mV/us, lower than before in every case.

The change moved the sampled offset of top against hold, read 50 ns after the sampling edge, by +0.2 to +0.3 mV at ss_cold, +0.13 mV at tt and +0.05 mV at ff_hot, because the kick on vcm at that edge, which top and hold do not take exactly alike, went from +3.2 mV to between -1.0 and -1.7 mV at ss_cold (5 ns after the edge). That offset now stays within 0.04 mV from one conversion to the next, where before it drifted by 0.1 mV with vcm. The first conversions' inputs read 0.13 to 0.18 LSB lower at ss_cold, 0.04 to 0.09 LSB lower at tt and 0.02 to 0.03 LSB lower at ff_hot. Levels that sit that close to a code edge flip their codes (doc/failures/preload-after-572-stress.md).
