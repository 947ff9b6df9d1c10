# Preamplifier drain and cascode source pads 0.075 um apart

With one 1.25 um finger a cascode unit, the source of each cascode lands on the drain track 0.395 um from the pair's drain stub below it. Both stubs carry a 0.32 um metal1 pad at their via1, so the two pads of the same net were 0.075 um apart. Magic reported 80 met1.2 errors and KLayout 24 m1.2 errors, all on the dn and dp tracks.

Fix: a metal1 strip on the track joins the two pads of each unit, since both are the same node (dn or dp).
