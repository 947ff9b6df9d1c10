# Latch gate contacts of stacked devices too close

Every latch device is generated with a gate contact at both ends, so that its origin is the centre of its channel. With xm7 stacked 2.0 um above xm5 (and xm8 above xm6), the poly pads of the facing contacts were under 0.21 um apart, and Magic reported poly.2. The same rule then failed between xm1 and xm3, 3.1 um apart.

Fix: the precharge row (xm7 to xm10) and the cross-coupled NMOS (xm3, xm4) moved up by 0.2 um.
