# Model front-end deck: vcm pushed up by its own level changes

In the clean-clone CI run of commit c33dfa0 the shift bench at ss_cold exited with "ramp must reach codes 0 and 1023": the model's sampler bow, fitted from the front-end deck's five levels, came out at 119 LSB, against 0.14 LSB at tt and 0.13 LSB at ff_hot. The deck is the bench's stand-in for operation, written by benches/model_params.py (front_plan); it is no part of the channel.

The cause is the deck's timeline, not the circuit. Between two levels the deck set the plates to the next level's code, 225 to 236 codes away, at the start of the next tracking, with the top plate floating and vcm in its slow mode. When the top switch closed, the plates' charge went into vcm through it. Since the vcm change of commit 19cd355 (doc/failures/vcm-boost-load.md) the slow divider is 1.5 uA, and vcm rose to about 1.1 V at ss_cold. The switches' boost base follows vboot, which follows vcm only in fast mode, so the top and hold switches could not sample the 73 and 89 percent levels from that vcm. In the channel the pre-load keeps every move near the input, and a wake-up moves the plates with the top plate held at vcm in fast mode.

Fix: between levels the deck now does what a wake-up does. The top plate is held at vcm in fast mode, the plates move to the next level's code one cycle later, fast mode ends 500 ns after the move, and tracking starts 250 ns after that (LEVEL_FAST and LEVEL_SLOW). The deck runs 10.75 us instead of 7.75 us.

Runs (schematic with the extracted array, the netlists of the CI run at ss_cold, deck alone): with 500 and 250 ns the sampler bow is 0.028 LSB peak to peak and the held inputs sit 0.155 to 0.18 LSB below the ideal at every level. With 250 and 125 ns the later levels sit 0.21 to 0.25 LSB below and the bow is 0.138 LSB, so vcm had not settled, and the longer times stay. `signoff sim signoff/ntcsar.toml shift` then passed at ss_cold (sampler INL 0.030 LSB, usersmile_inl 0.137 LSB) and at tt (usersmile_inl 0.208 LSB) on the working tree after commit c33dfa0.
