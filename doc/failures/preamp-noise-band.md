# Comparator noise over its budget

The model's first block run of the preamplifier (.noise from 1 kHz to 10 GHz across outp and outn, referred to the input by the AC gain, shift bench at tt, commit fa76b14) gave 372 uV rms, 0.24 LSB, against the 0.1 LSB rms of the architecture's budget. Most of it lies between 1 and 300 MHz: the 90 kOhm loads see only about 9 fF, so the pair's white noise is integrated up to the output pole near 200 MHz. With that noise in every decision the model's self-test error at four hits a code was 0.345 LSB at tt.

Fix: 25 fF of MIM across the outputs (xcbw in spice/preamp.spice) sets the differential time constant to 4.0 to 6.0 ns over the corners. The estimate fell to 0.085 to 0.112 LSB rms (clean-clone CI run of 8e6a62c), the decision with 0.5 LSB overdrive still takes 3.0 ns at ss_cold, and the MSB step settles to 0.5 LSB within the 62.5 ns before the latch fires.
