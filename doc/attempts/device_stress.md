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
| 7 | The MSB's pull-down from 2 to 1.8 um, after the vcm change moved the 50 % level's codes at ss_cold to 511, 572, 512 and the pre-load 511 pulled bot8 0.39 V below VSS | yes | at the pre-load level: 1.84 V at ss_cold (2.02 V at 2 um), 2.20 V at ff_hot (2.18 V); widths of 1.4 to 2 um in doc/failures/preload-after-572-stress.md | clean-clone CI run of commit 6c08e51: 1.84 V at ss_cold and 2.20 V at ff_hot at 50 %, 1.89 V at ss_cold over the levels |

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
0.15 to 0.17 V past a rail. In that run the rows' figures (2.26 and 2.31 V) came from
the first 3 ns of each run, where the operating point leaves the plates
floating at the levels its solution gives them (bot3 at 1.93 V, bot9 at
0.35 V) and the logic's reset state then turns the keepers on: the plates
fall to VSS in about 1 ns at ff_hot, while the top switches' gate is still
rising, and push the top plate to -0.68 V and bot9 to -0.33 V. Holding every
node within a millivolt of its rail at every edge is not a property that a
CMOS gate driving a capacitor has, and each repair of attempts 4 to 6 halved
a kick rather than removing it. The rows stay listed in signoff/pending with
their ff_hot figures, which since the power-on start below are those of
operation. The crossing runs on commit f3f598a (make crossings,
doc/crossings.md) miss device_stress at the two crossings where VDDA is 1.98
V as well (2.16 V at ss, -40 C; 2.24 V at ff with high passives) and meet it
at the two where VDDA is 1.62 V (1.84 and 1.88 V).

Attempt 5's worst device at tt, the hold switch closing 5.2 ns into the run
with hold at 0.015 V and vcm at 0.93 V, came from the operating point, which
is taken with the logic's outputs low until its first events. A supply that
comes up with RST_N low and the flops at random can reach the same state, so
attempt 6 repaired the switch rather than the bench
(doc/failures/hold-switch-start.md).

## Start from a power-on

The decks up to commit 3ab8260 took their operating point with the supplies
up. The logic's outputs are low there until its first event, so the plates
float at the levels of that solution, and the reset that follows set the rows'
figures at ff_hot. Since commit e4e106b the channel, far-end wake-up and
power-down benches start with every node at 0 V, ramp VDDA, VDDD and the
reference in 0.5 us with RST_N low, and release RST_N 200 ns after the ramp.
Bench switches carry the reference's 1 uF and the divider's 10 nF along the
ramp and open 150 ns after it, so that both are at their settled levels at
release (failure note "Power-on start: reference and divider left short of
their levels"). PD is released at 0.75 us,
and every later time of those benches moves with it, except the far-end
bench's sensor change and wake-up, which keep 6.0 and 6.5 us. The power-on
bench ramps the supplies in 2 us, with the reference through its own 1 Ohm
and 1 uF and the divider from 0 V, holds RST_N for 16 cycles, releases PD at
4.25 us and runs to the first code. Its rows poweron_stress and
poweron_top_min hold the limits of the other stress and top-plate rows.

The following table gives the stress rows after the change, each figure
from one `signoff sim signoff/ntcsar.toml BENCH --corner CORNER --at ...`
run of commit e4e106b at one level (schematic with the extracted DAC array),
with the device pair and the instant of its peak. Device paths are below
xch.

| Row | Level | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| device_stress | 5 % | 1.953 V, xdrv.xmshn ds, 3.00 us | 1.923 V, xdrv.xs8.xmdp ds, 7.13 us | 2.182 V, xdrv.xmshp gd, 3.00 us |
| device_stress | 50 % | 1.965 V, xdrv.xs1.xmdp gd, 6.25 us | 1.827 V, xboot.xmhq1 gs, 1.63 us | 2.199 V, xdrv.xs1.xmdp gd, 6.25 us |
| device_stress | 89 % | 1.956 V, xdrv.xs5.xmdn gd, 5.63 us | 1.817 V, xboot.xmhq1 gs, 1.63 us | 2.168 V, xdrv.xs1.xmdp gd, 8.13 us |
| powerdown_stress | 89 % | 1.958 V, xdrv.xs0.xmdn gd, 7.50 us | 1.817 V, xboot.xmhq1 gs, 1.63 us | 2.168 V, xdrv.xs1.xmdn ds, 4.13 us |
| powerdown_stress | full scale | 1.968 V, xdrv.xs5.xmdp ds, 6.38 us | 1.818 V, xboot.xmsq ds, 4.38 us | 2.176 V, xdrv.xmddn gd, 6.25 us |
| reset_entry_stress | 89 % | 1.965 V, xdrv.xmshp ds, 5.50 us | 1.817 V, xboot.xmhq1 gs, 1.63 us | 2.170 V, xdrv.xmshp ds, 5.50 us |
| poweron_stress | 50 % | 1.954 V, xdrv.xs0.xmdn gd, 7.75 us | 1.936 V, xdrv.xs8.xmswp gd, 6.63 us | 2.173 V, xdrv.xmshp gd, 6.50 us |

Every peak now falls in operation. In the channel and power-down benches
1.63 us is the first rise of track after wake-up, 3.00 us the first MSB
trial, 4.13 us the first conversion's last trial, 5.50 to 5.63 us the second
conversion's trials or the first steps of a reset entry, 6.25 us the second
code's pre-load, 6.38 and 7.50 us steps of the ordered entry, and 7.13 and
8.13 us trials of the third conversion. In the power-on bench 6.50 us is the
first MSB trial and 7.75 us the first code. The stress rows are met at tt and
ss_cold and missed at ff_hot, where they read 2.17 to 2.20 V against 2.26
and 2.31 V before, as the events of operation that the section above
describes. poweron_top_min reads -0.014, -0.012 and -0.016 V at tt, ss_cold
and ff_hot, and powerdown_top_min and reset_entry_top_min stay at or above
0 V. The power-on bench's worst figure at ss_cold, 1.936 V against 1.82 to
1.92 V in the channel bench, comes from the first conversion of an input
near 0 V, because its divider is still far from its ratio.

The stack nodes that float in power-down keep what the ramp left on them.
From the logic's first input event, as VDDD passes VDD/2, until the next
falling clock edge clears its flops, the co-simulated logic's outputs are
unknown and the bridges give every buffer VDD/2, so the length of that spell
depends on where the ramp meets the clock. The slices' nand2 stack node pn
read 0.48 V after a 100 ns ramp, 0.43 V after 1 us and 0.00 V after the
power-on bench's 2 us at tt, where the operating point had given it 1.16 V
(channel bench at tt and 50 percent with the ramp set to each length, and
the power-on bench, decks rerun with every saved node written out). A flop that comes
up high in silicon does the same, so none of these levels is more right than
another.

With the bootstrap's res_xhigh_po at the kit's temperature coefficient,
which ngspice drops, gboost reaches vin + 0.7 V 18 percent later at ss_cold
and 20 percent sooner at ff_hot, and the stress figures move by 6 mV or less
(Crossing runs, section "Bootstrap resistor at temperature").

