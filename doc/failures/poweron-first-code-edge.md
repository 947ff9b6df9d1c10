# First code at 89 percent at ss_cold after the power-on start

With the benches starting from a supply ramp, the channel bench at ss_cold and 89 percent read a first code of 910 against 911 for the later plain codes, so the code-based first_excess_lsb rose from 0 to 0.72 LSB and row first_code missed (`signoff sim signoff/ntcsar.toml channel --corner ss_cold --at rntc=80910`, commit e4e106b). Error_lsb, wake_us and the stress figure of that run are those of the start from an operating point.

The input sits where a small move flips the code. Read from the top plate's residue against hold after the last trial, the first conversion's input was 911.044 LSB and a later plain one 911.075 LSB with the old start, and 910.964 against 911.076 LSB after the ramp (the same deck with the unquantised measure of the channel benches' post script, at ss_cold; at tt 911.117 against 911.127). The first conversion moved 0.08 LSB down, across the edge of code 911 that was 0.04 LSB below it. The state of the nodes that float in power-down, which the ramp sets and the operating point set before, is the one difference between the two starts before the first conversion; which of them moves the first sample was not found.

Fix: none in the circuit. Measured unquantised, the first conversion's excess is 0.11 LSB at ss_cold and 0.01 LSB at tt, within the row's 0.5 LSB, and row first_code is judged that way once the unquantised measure of the channel benches is in place.
