# DAC array top spine too close to the dummy straps

The first layout put the metal4 spine that joins the top-plate straps 0.285 um above the metal4 that ties each top-row dummy's plate to its strap. Magic (met4.2) and KLayout (m4.2) both reported the spacing under 0.3 um.

Fix: the spine starts 1.3 um above the top dummy row's capm, 0.385 um clear of those ties.
