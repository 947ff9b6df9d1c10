# Top switch leakage in power-down

With an L = 0.15 um top_samp inverter and gate pull-down, the cell drew 0.21 uA from VDDA at ff_hot in power-down, where top_samp is high and the inverter's PMOS and the pull-down are off with the full supply across them.

Fix: both are L = 0.5 um, and the cell draws 18 nA in power-down at ff_hot.
