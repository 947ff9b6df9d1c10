# vcm divider tops thrown past the rails at each pd edge

The device-stress measurement on the channel bench found 2.64 V from drain to source of the slow divider's header at ff_hot. When pd_a fell at wake-up, the header's channel charge was drawn from the top of the 607 kOhm string, which has only the resistor's parasitic capacitance, and that node went to -0.66 V. A development bench of the vcm cell with a fast pd edge showed -2.3 V and +2.7 V on that node.

Fix: a 0.5 pF MIM on the top of the slow string and on both ends of the fast string, and a smaller slow header (2/0.5 um). The three nodes now stay within 5 mV of the rails at tt and ff_hot on the same development bench.
