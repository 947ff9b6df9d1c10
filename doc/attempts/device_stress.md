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
| 6 | Each event over 1.98 V at tt found in a rerun of the channel and power-down decks that wrote every saved node, and repaired at its cause: the top and hold switches' gates fed through res_high_po with their own pull-downs; MIMs on the floating stack nodes of the enable, shift and slice gates and of the bootstrap's pull-down; 0.5 um power-down keepers; a 4.5 fF MIM at each logic buffer's output; gboost's ramp through 1.7 MOhm of res_xhigh_po and gtb's through 2600 squares, with a fast return of gtb; track PMOS of 4 and 2 um on the MSB and bot8; 1 um pull-downs on bot7 and bot6; 0.42 um pull-ups on bot2 to bot0 | yes | channel 1.97, 1.92 and 2.26 V; power-down 1.97, 1.82 and 2.31 V; reset entry 1.97, 1.82 and 2.26 V; met at tt and ss_cold | clean-clone CI run of commit f3f598a; doc/failures/hold-switch-start.md, stack-node-kick.md, keeper-wake-kick.md, ctrl-buf-overshoot.md, first-tracking-pull.md |

After attempt 6 the rows are met at tt and ss_cold and missed at ff_hot
(clean-clone CI run of commit f3f598a): device_stress 1.953 to 1.966 V at
tt, 1.817 to 1.923 V at ss_cold and 2.258 V at ff_hot; powerdown_stress
1.969, 1.823 and 2.313 V; reset_entry_stress 1.965, 1.817 and 2.259 V. The
margin at tt is 14 mV: the worst devices there are the small plates' drivers
as the pre-load switches the MSB against the other plates, and the logic
gates' stack nodes, each 0.15 to 0.17 V past a rail for a few hundred
picoseconds.

The rows are out of reach at ff_hot. There VDDA and VREF are 1.98 V, the
limit itself, so any node that overshoots a rail by a millivolt passes it.
The decks of the CI run at ff_hot, rerun with every saved node written out,
show two kinds of event. In operation the worst devices reach 2.17 to 2.18 V:
the gates of the small plates' drivers dip below VSS as dac falls while the
plate sits at VREF, and a plate at VREF is kicked up as its PMOS turns off
or as the top plate moves at a pre-load; at tt the same transients stay
0.15 to 0.17 V past a rail. The rows' figures (2.26 and 2.31 V) come from
the first 3 ns of each run, where the operating point leaves the plates
floating at the levels its solution gives them (bot3 at 1.93 V, bot9 at
0.35 V) and the logic's reset state then turns the keepers on: the plates
fall to VSS in about 1 ns at ff_hot, while the top switches' gate is still
rising, and push the top plate to -0.68 V and bot9 to -0.33 V. Holding every
node within a millivolt of its rail at every edge is not a property that a
CMOS gate driving a capacitor has, and each repair of attempts 4 to 6 halved
a kick rather than removing it. The rows stay listed in signoff/pending with
their ff_hot figures. The crossing runs on commit f3f598a (make crossings,
doc/crossings.md) miss device_stress at the two crossings where VDDA is 1.98
V as well (2.16 V at ss, -40 C; 2.24 V at ff with high passives) and meet it
at the two where VDDA is 1.62 V (1.84 and 1.88 V).

Attempt 5's worst device at tt, the hold switch closing 5.2 ns into the run
with hold at 0.015 V and vcm at 0.93 V, came from the operating point, which
is taken with the logic's outputs low until its first events. A supply that
comes up with RST_N low and the flops at random can reach the same state, so
attempt 6 repaired the switch rather than the bench
(doc/failures/hold-switch-start.md).
