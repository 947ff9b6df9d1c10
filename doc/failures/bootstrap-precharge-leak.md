# Bootstrap lost its charge while the gate rose slowly

The first bootstrap made the P-to-gboost device long so that gboost would rise over 10 ns or more. gboost then reached only 2.6 V at tt, 1.0 V above vin instead of 1.5 V. Two paths drained the boost capacitor while the gate was still low: the precharge PMOS (gate on gboost) stayed on and clamped P to VDDA, and the H pull-up (gate on gboost) fought the kick device and tied P to Q.

Fix: the precharge path is two PMOS in series, one gated by track so it opens at the track edge; the H pull-up is weak (L = 1 um); the inner boost loop is fast again, and a 420 kOhm res_high_po between the inner node and gboost sets the slow rise (11 ns at ff_hot, 14 ns at ss_cold, from the sampler development deck).
