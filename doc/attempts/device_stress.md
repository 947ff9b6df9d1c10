# Attempts on the device-stress rows

The rows device_stress (channel bench) and powerdown_stress (power-down bench)
hold every device within 1.98 V across any two of gate, source and drain. The
following table gives the attempts recorded so far, with the run of each. The
figures are the rows' worst values on the schematic, at 89 percent for the
channel.

| Attempt | Change | Kept | Worst after it | Record |
|---|---|---|---|---|
| 1 | Four changes at the comparator: no precharge on the latch's inner drains, 40 fF more on the preamplifier outputs, PMOS clamps on those outputs, neutralising capacitors from the latch clock | no | outn still peaked at 2.32 to 2.96 V at ff_hot, or the decision or preamplifier slowed past budget | doc/failures/latch-kickback-stress.md |
| 2 | Clock switch in each latch branch, the pair's sources on VSS | no | kick removed (outn 2.20 V at ff_hot), but 26 of 30 offset samples found no trip point | doc/failures/latch-kickback-stress.md |
| 3 | Cascoded preamplifier and a latch pair three times smaller | yes | comparator devices 1.89, 1.78 and 2.07 V at tt, ss_cold and ff_hot; the rows read 2.22, 2.00 and 2.44 V (channel) and 2.27, 2.04 and 2.49 V (power-down), set by the MSB plate driver | doc/failures/latch-kickback-stress.md, doc/failures/driver-track-kick.md |
| 4 | A PMOS beside each plate's boosted input switch, its gate falling over about 10 ns as gboost rises, so that a plate at VREF starts to track as early as one at VSS | yes | channel 2.19, 1.983 and 2.36 V at tt, ss_cold and ff_hot; power-down 2.22, 1.976 and 2.47 V; worst device the MSB driver's nor2 stack node at wake-up, and bot9 above VREF at ff_hot | clean-clone CI run of commit c3dc5bb, doc/failures/driver-track-kick.md |
| 5 | A 5 fF MIM from each driver's nor2 stack node to VDDA, and the MSB and bot8 track PMOS twice as wide | yes | channel 2.13, 1.97 and 2.33 V; power-down 2.15, 1.92 and 2.38 V; ss_cold met; worst device now the hold switch's boosted gate (xtopsw.xmh, gate to drain) at tt and ff_hot | clean-clone CI run of commit 8e6a62c |

After attempt 5 the rows are met at ss_cold (device_stress 1.968 V,
powerdown_stress 1.918 V, reset_entry_stress 1.898 V) and missed at tt
(2.126, 2.151 and 2.126 V) and ff_hot (2.334, 2.383 and 2.334 V), clean-clone
CI run of commit 8e6a62c.

The rows are out of reach at ff_hot. There VDDA and VREF are 1.98 V, the
limit itself, so any node that overshoots a rail by a millivolt passes it,
and every switched node in the channel does for a few nanoseconds: the plate
drivers, the logic buffers, the bias cell, the vcm divider and the latch's
outputs reached 1.98 to 2.12 V there in the runs of attempt 3. At tt the
worst device has moved with each attempt, from the comparator to the MSB
plate driver, to its nor2 stack node, and now to the hold switch's boosted
gate at wake-up, each 0.05 to 0.25 V past the limit. The first tracking after
wake-up, with the plates pre-loaded to the kept code far from VIN, moves the
top plate by up to 0.4 V, and every block that touches it sees that step. A
fix at its root would slow the first tracking's switch ramp or let the
plates reach VIN before the top switch closes; neither is tried in this
revision. The rows stay listed in signoff/pending with their figures.

A copy of the channel run at tt and 50 percent that also saved the top
switch's gate, hold, vcm and base (clean-clone run of commit 4c6fcda, deck
edited by hand) places the worst device of attempt 5 in the first 6 ns of the
run. The operating point is taken with the logic's outputs low, because they
are unknown until its first falling clock edge: vcm is up at 0.93 V and the
hold switch open with hold at 0.015 V. When top_samp and pd_a then rise, the
switch's gate boosts to 2.32 V at 5.2 ns while hold is still at 0.20 V, which
is the 2.13 V of the row. That start is not a state the channel reaches in
operation, but a supply that comes up with RST_N low and the flops at random
could reach one like it. A bench that ramps the supply with RST_N low would
tell the two apart; it is not built.
