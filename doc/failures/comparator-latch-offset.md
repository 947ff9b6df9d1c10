# Latch offset over budget

The first latch had a 2/0.5 um input pair, 1/0.5 um cross-coupled pairs and minimum precharge devices. Its input-referred offset sigma was 11.5 mV at tt over 30 samples, against the 8 mV budget. The kit scales the Vth mismatch of small devices up, by 1.5 for a 1/0.5 um NMOS, and a Vth step on one cross-coupled NMOS moved the trip point by 0.47 times the step.

Fix: an 8/0.5 um input pair, 2/1 um cross-coupled pairs and 1/0.5 um precharge devices. Sigma is 4.3 mV, and the preamp time constant with this load is 2.4 ns at ss_cold.
