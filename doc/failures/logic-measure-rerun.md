# Logic: smoke bench simulated twice

## 1. Failure

The first run of benches/logic_smoke.sp simulated the transient twice. The second pass printed "insertnumber: fails" for every .meas with a param expression, so first_valid_us, period_ns and period_late_ns came out as failed, and the run cost twice its CPU time.

## 2. Cause

In batch mode ngspice runs the circuit once more after the .control block when the deck holds .meas cards. The param measures of the second pass no longer parse, because the first pass has written its numbers into their lines.

## 3. Fix

The .control block ends with quit. The deck now runs one transient, and every measure is printed once.
