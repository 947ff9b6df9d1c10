# Bootstrap found half on at ff_hot before its first tracking

At ff_hot the operating point puts the bootstrap in a second state with track low: gi at 0.75 V, h at 0.03 V and gboost at 0.53 V, where it should be at VSS. Through xmhq2, gi that high pulls h towards q, h turns xmpg on, and xmpg holds gi up against the current-limited pull-down stack. With gboost at 0.53 V every input switch is partly on and joins vin to the plates that the drivers hold at VSS, which draws about 14 uA from the 10 nF divider node. In the shift bench at ff_hot and 50 percent (scratch copy of the level deck of make alpha-known, commit 6e45ba7) vin fell 1.43 mV in the first microsecond and then recovered over the divider's 50 us time constant, so the plain and shifted conversions sampled vin 59 uV apart and alpha read 61.046 LSB. The first tracking pulse clears the state: gboost was at 0.1 mV 1.4 us later, and at tt and ss_cold the operating point is already the right one. The channel's own runs at ff_hot show the same state before the first tracking after wake-up.

Fix in the shift bench: gi starts at VSS by an initial condition, the state in which every conversion leaves it. A first try instead ran one tracking pulse, with the drivers off around it, before the measured conversions; it cleared the state but moved alpha at 5 percent by 0.03 LSB at every corner (60.969 at tt on the schematic array, make alpha-known on commit ce402bc), and was replaced. The circuit was then fixed. xmhu, which holds h at p while gi is low, went from l = 1 to l = 0.5 um, so that with gi near 0.75 V it wins over xmhq2 and turns xmpg off, and the pull-down then takes gi to VSS. With the operating point started in the old state (a nodeset of gi 0.75 V, h 0.03 V, p 1.68 V, gboost 0.53 V) the bootstrap alone at ff_hot settles at gi = 0.1 mV for vin of 0.1, 0.99 and 1.9 V, where the old circuit stayed at 0.74 to 0.76 V. At tt and ss_cold the off state is unchanged. In a transient with three track pulses, the first pulse's gboost at ff_hot is now 2.677 V, as in the later pulses (2.506 V before), and at ss_cold 2.454 V against 2.453 V. The kick device still wins nine to one in drive. The initial condition left the shift bench and the model's front-end deck. The shift bench at ff_hot (signoff sim, extracted array) then read alpha 60.946 to 60.962 LSB and alpha_pp_lsb 0.0155. At 5 percent the level deck read 0.003 LSB apart with and without the initial condition, and 0.001 LSB apart between the old and new bootstrap with it, so most of the change of alpha_pp_lsb from 0.0083 is not the initial state.
