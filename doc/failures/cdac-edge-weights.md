# DAC array bit weights off at the array edge

The first placement gave every odd row's spare bot9-parity column to the partner group at the array's left end. The edge next to the dummy ring then held 46 bot9 and 46 bot8 units against 64 and 32 in proportion, and the edge units couple about 0.1 fF more to top, through the dummies' plates, than the inner ones. On the extracted array bot8 read 0.25 units high and bot9 0.23 units low, and weight_error_units was 0.252 at tt, 0.204 at ss_cold and 0.315 at ff_hot against 0.25.

Fix: the spare column of each odd row is an inner one, so both edge columns of odd rows are bot9. The edge now holds 62 bot9 and 32 bot8 units, and weight_error_units reads 0.081 at tt.
