# res_xhigh_po: a sheet-resistance parameter does not reach the kit's subcircuit

ngspice writes res_xhigh_po's body as a voltage-dependent resistor and drops the temperature coefficient of its resbody model. An operating point of one 0.35 x 100 um section with 1 V across it read 737.4 kOhm at -40, 27 and 125 C at tt, against 97.6, 100.5 and 106.6 kOhm for a res_high_po of the same size. The first way tried to give the bootstrap's resistor its temperature behaviour was a top-level `.param sw_sky130_fd_pr__res_xhigh_po_rs` with the scaled sheet resistance, placed before the kit's files and after them. Both left the section at 737.4 kOhm, because the subcircuit's own `.param` lines take the sheet resistance as it stands where the subcircuit is read, between the kit's parameter files and its model files, which a deck cannot reach.

Fix: benches/bootstrap_temp.py writes a copy of the bootstrap netlist whose three sections call a renamed copy of the kit's subcircuit, read from the PDK, with the body expression multiplied by the kit's factor 1 + tc1 dT + tc2 dT^2 at the corner. The same operating point on that copy at the ss_cold factor (1.1817) read 871.3 kOhm, 1.1817 times 737.4 kOhm. The copy is used only by `make bootstrap-temp`, through the bootstrap variable of signoff/ntcsar.toml, and the product netlist is unchanged.
