# Logic: double clocking through the adc_bridge

## 1. Failure

With the core module loaded straight into d_cosim, a clock with 20 ns edges fed the adc_bridge (thresholds at VDD/2 plus and minus 50 mV) and every rising edge clocked the logic twice. The smoke bench then showed a valid period of 1000 ns instead of 2000 ns and a first code of 204 instead of 341.

## 2. Cause

An adc_bridge reports an input between in_low and in_high as unknown. In Verilog both 0 to x and x to 1 are rising edges, so a clock that dwells in the band fires every flop twice. A fast edge (the buffered clock of the smoke bench) crosses the band within picoseconds and usually hides the fault, but whether it does depends on where the time steps fall.

## 3. Fix

The d_cosim image is built from rtl/ntcsar_ctrl_cosim.sv, which keeps the last known level of clk, rst_n, pd and shift_en while the bridge reports unknown. cmp passes unknown through, so an undecided comparator shows as unknown code bits. The same 20 ns clock edges then gave a period of 2000 ns and code 341.
