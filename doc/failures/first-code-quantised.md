# First-code row read through the codes' quantisation

The rows first_code and wake_far_first compared the first code's error, |code + 0.5 - x|, with the largest error of the later codes, and read 0 LSB at every corner and level. At the bench's levels a shift of 0.25 LSB flips no code, so an error of the first conversion below about a quarter of an LSB could not show, and at a level next to a code edge the same rows could read 0 or 1 LSB for an error of a few hundredths. The channel runs at ff_hot with x = 640.77 LSB (rntc = 16720) place the converter's edge of code 641 within 0.05 LSB of that input.

Fix: the channel and far-end benches write V(top), V(hold) and cmp_clk, and benches/channel_post.py estimates each conversion's input without quantisation. The estimate is the b0 trial code less the top plate's residue against hold 2 ns before the b0 decision, divided by the top plate's step per LSB, which is the slope of the residues of the b4 to b0 trials against their trial codes in the same conversion. first_excess_lsb is the largest distance of the first conversion's estimate from that of a later plain conversion at the same rntc, because the first conversion after wake-up is always plain. The step is 1.38 to 1.61 mV per LSB over the corners, and the shifted conversions' estimates sit 60.9 to 61.0 LSB above the plain ones.

On the circuit of commit 3ab8260 (schematic, extracted DAC) the new figure is 0.005 to 0.17 LSB in the channel runs and 0.012 to 0.28 LSB in the far-end runs, largest at 5 percent, where the rows read 0 through the codes. The level 16720 was added to first_code.

After the vcm change of the next commit (doc/failures/vcm-boost-load.md) the figure is 0.002 to 0.17 LSB in the channel runs and 0.002 to 0.25 LSB in the far-end runs, again largest at 5 percent. There it is mostly the divider node's recovery from the first tracking's pull, with a time constant of 5 us at 5 percent against 89 us at 89 percent. A far-end run at ss_cold and 5 percent that also wrote vin read the node 0.30 LSB higher at the first sampling instant than at the third, against a first-code excess of 0.25 LSB.
