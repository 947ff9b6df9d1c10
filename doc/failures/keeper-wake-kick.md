# Power-down keepers kick the small plates below VSS at wake-up

At wake-up pd_a falls while the drivers are still off, and for about 1 ns each plate is held only by its power-down keeper. The keepers were 0.42 by 2 um. Their channel charge, as the gate fell, took bot0 to -0.24 V and bot1 to -0.19 V (one and two units), which put 2.05 V across bot0's driver PMOS, gate to drain, at tt (channel run at tt and 50 percent, deck rerun with every saved node written out). The dummy plate did the same to 2.01 V.

Fix: the keepers are 0.5 um long, with a quarter of the gate charge. They still hold the plates at VSS in power-down, where nothing else drives them, and they are off while the plates track or are driven.
