# Bootstrap never started

With Q grounded until a delayed copy of trackb fell, the kick device could not pull H down against the H pull-up, and gboost stayed at 0.09 V. Q was then released while still floating at 1.1 V.

Fix: Q is grounded by nor(track, slow track), which releases it as soon as track rises and grounds it only after gboost has fallen, so the vin switch never conducts into a grounded Q. The kick then pulls H down through Q, whose boost capacitor is held by P.
