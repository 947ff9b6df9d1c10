# Boost node over 1.98 V across a device

Three versions of the top switch's bootstrap put more than 1.98 V across a device at ff_hot.

A transmission gate lifted base to vcm as soon as top_samp rose, before boost had reached gate, so boost stood 2.1 V above the still grounded gate. base is now lifted by xmtn, whose gate is gate.

A base pull-down driven straight from the top_samp inverter emptied base while gate was still up, which put 2.09 V on xmtn. The pull-down is now 0.42/1 um and takes about 5 ns, against about 1 ns for gate.

At the closing edge gate charges from xcb while base floats, and base dipped to -0.45 V at ss_cold. xmon is now 1/0.5 um, xmtn 2/0.15 um and base carries 0.1 pF to VSS, which hold the dip under 0.1 V. A fast top_samp edge from the hd-like buffer also kicked the inverter output 0.2 V beyond the rails, and 50 fF on sampb keeps that under 40 mV.

With gate at vcm + VDDA, a top plate 0.5 V below vcm would see 2.5 V, so xcb is sized for vcm + 0.75 VDDA. What remains at ff_hot is up to 2.03 V for well under 1 ns at the top_samp edges, of the same size as the 2.02 V overshoot of the buffer that drives top_samp.
