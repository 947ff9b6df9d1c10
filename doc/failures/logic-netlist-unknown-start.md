# Logic: final netlist never leaves unknown in the logic testbench

## 1. Failure

The flow bench takes the logic's switching from the logic testbench run on the final netlist (6_final.v with the kit's functional cell models, Icarus at zero delay). Run as it stands, that testbench failed 12199 of 12566 checks: every output but track, DATA, SHIFTED and VALID stayed unknown from power-up to the end, and the first failure was at 1947.5 ns, in reset.

## 2. Cause

The RTL clears the sequencer at the first falling edge because its case statement reads an unknown phase as SLEEP. The synthesised gates do not: the next value of core_rst_n is a function of the phase bits, an unknown phase gives an unknown core_rst_n, and that keeps every flop it clears unknown. In silicon the flops start at 0 or 1 and the reset test covers that (doc/failures/logic-reset-random-entry.md), so this is a property of the simulation only.

## 3. Fix

In its activity run (+activity=FILE) the logic testbench forces core_rst_n low until the first falling edge at power-up and then releases it, which clears the sequencer as the RTL does. core_rst_n's own flop samples a known level at that edge. The netlist then passes every check of the whole logic testbench (12706 checks, run by hand on the netlist of commit 6c08e51's RTL), and the activity run passes its 461 checks on the final netlist in the flow bench. The RTL run of the logic bench takes no force.
