# Latch MIMs too close to their via stacks

The first latch layout put the capm of each band-limit MIM 0.57 um from the metal3 landing of the via stack that takes its top plate down to metal2, with the bottom plate 0.37 um from it. Magic's full rules reported capm.11 (capm to unrelated metal3 under 1.34 um) and met3.3d (metal3 wider than 3 um to unrelated metal3 under 0.4 um). Once the MIMs had been moved out, capm.11 was also reported between the two MIMs of a side, where the capm of xcdp stood 0.95 um from the bottom plate of xcxp.

Fix: the MIMs stand 0.8 um further from the axis, so that their capm clears the via stacks by 1.37 um, and xcdp and xcdn sit 0.45 um lower, 1.4 um from the bottom plates of xcxp and xcxn.
