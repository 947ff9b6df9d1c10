# Latch feeds to the output latch unbalanced the matched nets

In the first latch drawing the output latch stood to the right of the StrongARM core, and xinp and xinn reached it on metal2 tracks 0.6 um apart in height, both starting over the xinp drain column and running right across the core. The xinp track crossed the metal1 that takes dinn up to its precharge device, and the xinn track ran over the drain of that device, with nothing alike on the dinp side. The xinn feed was also 1.6 um longer and crossed the drain of the xinp buffer (bpi), and the xinn buffer stood beside the gate stub of out, which nothing matched on the xinp side. The matching bench (benches/matching.py, matching_latch at tt, extracted latch) read dinp against dinn 2.37 % apart and xinp against xinn 2.16 %, over the 2 % limit.

The cross-coupling's two li crossings, drawn at different heights, had been suspected first. With both feeds removed from the drawing, the same bench read 0.005 % and 0.17 %, so the crossings account for under 0.01 fF and the feeds for the rest.

Fix: the output latch sits above the core, its columns mirrored about x = 0 in the order C E A B F D, and each feed rises on metal2 straight from its drain column, over its own metal1, to the gate of A or B. The bench reads 0.000 % and 0.06 %. The cell shrank from 616.8 to 540.5 um^2, and the decision time at ss_cold (comparator bench, 0.5 LSB overdrive, extracted preamplifier and latch) went from 4.60 to 4.30 ns.
