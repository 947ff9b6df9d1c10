# Alpha normalisation sampled a disturbed vcm

The first shift bench set the DAC to 0 and closed the top switch at the same edge. The top plate fell by up to 0.8 V and dragged vcm (150 kOhm, 1.9 pF) down by up to 0.37 V, which had not recovered 400 ns later. The top-plate step used to normalise alpha then depended on the level, and alpha_pp read 0.66 LSB at tt.

Fix: the read code is cleared MSB first, one bit a cycle, with the top switch closed and vcm in its fast mode, and each half of the normalisation samples the top plate after 1 us in fast mode. Both halves now agree within 0.02 mV across the five levels. The vcm decoupling was raised from 1.9 to 7.7 pF as well.
