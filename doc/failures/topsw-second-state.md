# Top switch stayed open with top_samp held high

With xmon held off by a PMOS from boost whose gate was gate, the bootstrap had a second stable state when top_samp stayed high with no closing edge, as after power-up in power-down: gate low, pgate at boost and base floating near 0.6 VDDA. The operating point of a bench that starts with top_samp high found it, and the top plate floated. A PMOS gated by top_samp in series fixed the state but put 2.9 V across itself at the opening edge.

Fix: pgate is pulled to VDDA by a PMOS gated by top_samp, which is off whenever top_samp is high, and xmbl (0.42/4 um, gate top_samp) gives base a slow path to vcm, so pgate always reaches a level that turns xmon on. In power-down gate now sits at VDDA at every corner.
