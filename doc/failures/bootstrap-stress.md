# Bootstrap devices over 1.98 V

The first device-stress runs of the channel bench put four bootstrap devices over 1.98 V:
- The output pull-down's top device had its gate on P, which jumps to vin + VDDA while gboost still rises through its resistor: 3.1 V gate to source.
- The kick device had its gate on track while H returned to the boosted P after tracking: up to 2.4 V gate to drain.
- The long-channel delay inverters were kicked past the rails by the fast track edge through their large gates: 2.5 V between their nodes at ff_hot.
- Q dipped to -0.5 V at the track edge, because P floated and Q followed it while the inner gate node charged from P.

Fixes, in spice/bootstrap.spice:
- The output pull-down's top device is diode-connected on gboost.
- The kick device's gate is driven between VDDA and Q.
- The delay is a 200 kOhm res_high_po into 50 fF.
- A wider precharge device (1.5 um) holds P while the inner gate node charges from it.

On the sampler development bench, Q now dips to -0.15 V (tt) and -0.22 V (ss_cold). The bootstrap is no longer the worst device in any channel run.
