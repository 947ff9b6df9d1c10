# Latch n-tap cuts at the ends of a shorter tap

When the output latch moved above the core, the latch's n-well tap was cut back from 20.6 um to the core's 7.2 um, with its contact rows still ending 0.1 um inside each end as before. Magic writes a contact region as an array of cuts whose positions depend on the region's length, and at this length the end cuts came closer to the tap's ends than the 0.12 um of licon.7 (n-tap overlap of an n-tap contact in one direction). Magic's full rules reported 8 markers at both ends of the row. The longer row had passed with the same margin.

Fix: the contact rows stop 0.15 um short of the tap's ends. Magic and KLayout report no violation in signoff/comparator.toml.
