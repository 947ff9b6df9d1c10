# Latch li spacing at contacts

The script paints a 0.25 um li square under every mcon. On the 0.17 um li stub that takes the gate of xm1 down to the inp via, the square left a notch 0.04 um deep, and at the end of the li crossing from the gate of xm3 to xinn it came 0.15 um from the gate pad of xm4, corner to corner. Magic reported li.3 (li spacing under 0.17 um) at both places and at their mirror images.

Fix: the stub is 0.25 um wide, as wide as the square, and the crossing runs 0.05 um higher.
