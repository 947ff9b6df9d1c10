# Logic: unknown outputs at the start of the ordered reset

## 1. Failure

The first version of the ordered reset entry passed its own Icarus benches, but the logic smoke bench (`signoff sim signoff/ntcsar.toml logic_smoke --corner tt`) read an overlap of drv_en and track of 187 ns, from 1.6 to 188.8 ns, against 0 ns before the change. Every output of the co-simulated logic stayed unknown until the falling edge at 188 ns, and the bridges passed each unknown output to the buffers as VDD/2, so drivers and input switches were half on together.

## 2. Cause

RST_N no longer clears the sequencer at once, because a conversion must be left in order. The first version cleared it at a falling edge only when the synchronised request (stop_seen) was high and the phase read SLEEP. In the co-simulation the clock's first edge reaches the logic at 1 ns, together with RST_N, so stop_seen was still unknown at the falling edge at 63 ns, and the clear waited for the falling edge after the second rising edge. In silicon the flops start at random levels instead, and the same design could hold drv_en and track high together until the sequencer was cleared or had turned track off in its entry.

## 3. Fix

In SLEEP, where no order is needed, the clear takes rst_sync, which RST_N clears at once, and an unknown phase counts as SLEEP, so in simulation every flop is cleared at the first falling edge (63 ns). RST_N also turns track off at once and keeps it off until its pair of flops is low, so the input switches never meet the drivers while the rest of the state is unknown or random. Nothing else moves, because the plates and the top plate then float. The benches hold RST_N over two clock cycles (to 200 ns), so that the logic is cleared before release, and PD is still released at the same time. The logic smoke bench then reads an overlap of 0 ns with every other figure as before, and the channel bench at tt and 50 % gives the same codes as before the change.
