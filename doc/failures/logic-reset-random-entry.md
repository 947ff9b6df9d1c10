# Logic: entry out of order from random flop states

## 1. Failure

The reset test was extended to start every flop at random levels (32 draws at a fixed seed, eight of them inside a conversion and eight inside an entry, each with the count in mid-sequence), with RST_N falling at the same instant and held for 16 cycles. On the RTL of commit 48acf8c, 16 of the 32 draws broke the order of the entry (`python3 benches/rtl_bench.py reset`). Every output stayed known and every draw ended cleared, so the row logic_reset still read 0 unknowns.

The following table gives the broken rules.

| Start | Draws failed | Rule broken |
|---|---|---|
| conversion, count 3 to 11 | 5 of 8 | plates cleared with pd_a high (VCM down) |
| entry, count 2 to 9 | 8 of 8 | plates above the count left up while lower ones fell, the top switch open or pd_a high while plates fell, or pd_a raised with plates up |
| every flop free | 3 of 16 | the same, from an entry |

## 2. Cause

The entry takes its order from the count alone. It clears bit 9 - count of the DAC code at each count and assumes that the bits above are already low, that the top switch closed at count 0, that the drivers are on and that pd_a is low, which holds for every entry that starts at count 0 or at DRIVERS_ON. An entry that powers up mid-count has none of these, and it goes on to SLEEP, where the clear then drops every plate that is still up at once. A conversion that powers up with pd_a high keeps it high through the entry, because only a wake-up lowers it.

## 3. Fix

An entry whose levels are not those that an ordered entry has at its count (pd_a low, drivers on, the top switch closed after count 0, the bits above the count low, and the shift plate down at count 11; counts 12 to 14 never occur) is started again from count 0, or from DRIVERS_ON with the drivers off, with pd_a low and fast high. A reset that cuts a conversion also lowers pd_a, because a restart there costs a cycle: without it, 31 of 2000 draws at seeds 2 to 11 (200 draws a seed, half of them in a conversion or an entry) were not cleared by the 16th rising edge. Neither change alters an entry or a conversion that began in order, so the logic testbench gives the same checks and the same longest entry (power-down levels at the 15th rising edge). The restarted entry still ends within the 16 cycles of RST_N, and all 32 draws then pass, as do the 2000 draws at seeds 2 to 11, which were run outside CI. Fault logic_entry_resume removes the restart, and 11 of the 32 draws then fail.

Draws that start in SLEEP, or with core_rst_n low, are cleared at the first falling edge or at once, every plate together. As in the logic testbench's reset entries, the order is checked from the second rising edge after RST_N, when the sequencer has taken it.
