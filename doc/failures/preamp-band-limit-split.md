# Band-limit MIM of the preamplifier split in two

One MIM across the outputs puts its bottom plate, with the larger coupling to the substrate, on one output only. Magic's extraction of a lone 2.21 x 2.21 um MIM gives 0.82 fF from the bottom plate to the substrate and 0.19 fF from the top plate. The drawn cell therefore holds two MIMs of half the capacitance in opposite directions (top plate on outp in one, on outn in the other), and LVS against the schematic with one 3.2 x 3.2 um MIM reported 4 MIMs in the layout against 3, an extra bottom plate on outp and an extra top plate on outn.

Fix: the schematic holds the same two halves (xcbw1 outp to outn, xcbw2 outn to outp, 2.21 x 2.21 um each). With the model's area and perimeter terms, 2 fF/um^2 and 0.19 fF/um, each is 11.45 fF, half of the 22.91 fF of the single MIM within 0.1 %. LVS then matched 21 devices and 8 ports.
