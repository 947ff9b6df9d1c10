# Bootstrap found half on at ff_hot before its first tracking

At ff_hot the operating point puts the bootstrap in a second state with track low: gi at 0.75 V, h at 0.03 V and gboost at 0.53 V, where it should be at VSS. Through xmhq2, gi that high pulls h towards q, h turns xmpg on, and xmpg holds gi up against the current-limited pull-down stack. With gboost at 0.53 V every input switch is partly on and joins vin to the plates that the drivers hold at VSS, which draws about 14 uA from the 10 nF divider node. In the shift bench at ff_hot and 50 percent (scratch copy of the level deck of make alpha-known, commit 6e45ba7) vin fell 1.43 mV in the first microsecond and then recovered over the divider's 50 us time constant, so the plain and shifted conversions sampled vin 59 uV apart and alpha read 61.046 LSB. The first tracking pulse clears the state: gboost was at 0.1 mV 1.4 us later, and at tt and ss_cold the operating point is already the right one. The channel's own runs at ff_hot show the same state before the first tracking after wake-up.

Fix in the shift bench: gi starts at VSS by an initial condition, the state in which every conversion leaves it. A first try instead ran one tracking pulse, with the drivers off around it, before the measured conversions; it cleared the state but moved alpha at 5 percent by 0.03 LSB at every corner (60.969 at tt on the schematic array, make alpha-known on commit ce402bc), and was replaced. Not fixed in the circuit: a bootstrap that powers up in this state loads the sensor until its first tracking. The pull-down of gi must win against xmpg at ff_hot, or h must be held at p while track is low. It is listed in signoff/pending.
