# Inner-net labels that Magic dropped

The matching bench (benches/matching.py) picks a group's sides by net name in Magic's flat extraction of a drawn cell, and the preamplifier's and latch's inner nets (tail, dn, dp, dinp, dinn, xinp, xinn) came out with generated names (a_n230_1100# and the like), so the bench could not tell the cross-coupled pairs apart.

The first labels were placed at the points that the extraction reported for those nets, on the diffusion or poly layer of that point. That paint belongs to the generators' subcells, not to the top cell, so Magic moved each label to space ("Moving label "tail" from ndiff to space in cell latch", build/layout/latch/magic.log) and the GDS carried none of them.

Fix: each label sits on a metal1 or metal2 track of its net that the layout script itself draws in the top cell (layout/preamp.tcl, layout/latch.tcl, section "inner nets"). Extracted again, every device of the input pairs, cascodes and cross-coupled pairs shows the schematic's net names, DRC and LVS stay clean in signoff/comparator.toml, and the centroid rows read 0 um.
