# Latch script reloaded its own earlier output

The first latch script saved latch.mag in build/layout/latch beside the GDS. On the next run `load latch` read that file instead of starting an empty cell, so every device and wire was placed over the previous copy. Magic's DRC then reported 135 errors, among them subcells that partially overlap, where the same script on an empty cell gave 6.

Fix: the script deletes latch.mag before it loads the cell, and it writes only the GDS.
