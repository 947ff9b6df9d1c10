# Stack nodes kicked past the rails

With the hold switch mended, the worst devices at tt were internal nodes of series stacks that float while both devices of the stack are off. A gate that rises or falls then couples its channel and overlap charge into the node, and nothing returns it to its rail. In the drivers' enable gate (nor2 of drvb and pd) the stack node eo sat at 2.09 V from the first drvb edge with pd high, which put 2.09 V across xmebp from 64 ns to the end of the run (channel run at tt and 50 percent, its deck rerun with every saved node written out). The shift plate's nor2 node nso (2.01 V), each slice's nand2 node pn (0.16 V below VSS when en falls with dac high), the shift nand2 node psn, and the bootstrap's output pull-down node o1 (0.19 V below VSS when trackb falls) did the same.

Fix: a MIM from each such node to the rail it should sit at (10 fF on eo and nso, to VDDA; 4.5 fF on pn, psn and o1, to VSS), as attempt 5 did on the slices' nor2 node. The kick falls with the ratio of the coupling to the node's capacitance. A 4.5 fF MIM on each slice's driver gates ng and pg, tried against the dip of those gates below VSS, was not kept: it slowed the MSB driver's gate, the MSB fell behind the other plates at the pre-load 572 - 61 = 511, and the plates at VREF went to 2.02 V. The smaller input PMOS on bot2 to bot0 took that dip's place.
