# Logic buffers overshoot the rails with a light load

The buffer between the logic and the analog blocks (ctrl_buf) drives some lines with only two small gates. Its output stage's gate moves in about 50 ps, and the output pair's gate-drain capacitance then kicks the output past the rail before the stage turns: drv_en reached 1.965 V at tt and put that across the enable inverter's NMOS (channel run at tt and 50 percent, deck rerun with every saved node written out).

Fix: a 4.5 fF MIM on the buffer's output, about as much as its own drains and the lightest load. The kick falls with the output's capacitance, and the buffer's rising delay at tt grows from about 73 to about 100 ps (tables/delay_tt.csv gives 73 ps at 10 fF and 128 ps at 20 fF), against 62.5 ns half cycles.
