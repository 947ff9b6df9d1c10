# Preamplifier cascodes too far from a substrate tap

The first drawn preamplifier had one substrate ring around the cell and no tap inside it. Magic's full rules reported 12 violations of LU.2 (n-diffusion within 15 um of a p-tap) on the inner cascode units: the ring's bottom side was about 17 um below them and its sides 9 to 20 um away. KLayout's deck reported nothing there.

Fix: a second tap (p+ diffusion, licon and li, 0.5 um wide) runs across the cell between the cascodes' VDDA bar and the loads and joins the ring on li at both sides. It lies 0.9 um above the cascodes' diffusion, and Magic reports no LU.2 violation.
