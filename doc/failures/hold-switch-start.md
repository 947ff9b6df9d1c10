# Hold switch closing with hold far from vcm

After attempt 5 on the stress rows, the worst device of the channel run at tt was the hold switch xtopsw.xmh, gate to drain, at 2.13 V. A channel run at tt and 50 percent (`signoff sim signoff/ntcsar.toml channel --corner tt --at rntc=10000`, schematic with the extracted DAC), its deck rerun with every saved node written out, places it 5.2 ns into the run. The operating point is taken with the logic's outputs low, because they are unknown until the logic's first events: vcm is up at 0.93 V and the switches are open, with hold left at 0.015 V by junction leakage. When the logic's reset state closes the switches, the shared gate boosts to vcm + 1.5 V in 0.5 ns, while 1.2 pF on hold charges through one 1 um by 1 um device over about 12 ns. A supply that comes up with RST_N low and the flops at random can reach the same state, so it is not only an artefact of the bench.

Fix: the switches' gates are fed from the boosted gate through res_high_po, each group with its own copy of the cascoded pull-down, so the opening edge, which samples, does not pass the resistors. The hold switch's gate gh has 600 kOhm and a 50 fF MIM and reaches 90 % 76 to 119 ns after top_samp rises; the top switches' gate gt has 210 kOhm into their own 50 fF and reaches 90 % after 9 to 16 ns (power-down bench at tt). A switch then charges its plate at a few tenths of a volt of overdrive. In operation top and hold are within a few LSB of vcm when the switches close, 500 ns before the sampling edge. The first try put all seven switches behind 600 kOhm: then the top plate, which the plates pull as they go to VSS at the same reset, fell to -0.68 V while its switches were still closing, and put 3.17 V across them. With only the hold switch behind the resistor, the top switches took the worst figure at 2.01 V once the resistor no longer loaded the boost; the faster gt keeps the top plate with its gate. The resistors were also tried in res_xhigh_po, a sixth of the length: its model's voltage-dependent body stopped ngspice at the opening edge (timestep too small) in the model's offset deck at ff_hot, in the clean-clone CI run of commit be8c4b2, so they are res_high_po.
