* ============================================================================
* ctrl_buf.spice  non-inverting buffer between logic and analog
* ============================================================================
* Drain and source areas use a 0.29 um diffusion, as in tables/make_tables.py.

.subckt ctrl_buf VDD VSS a y

* ---------------------------------------------------------------- input stage
* a small input load for the logic, as an hd buf_1 input inverter
xn1 mid a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet 0.25 um long: at ff_hot a 0.15 um pfet leaks 0.2 uA/um with the
* supply across it, which 17 buffers cannot afford in power-down
xp1 mid a VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25
+   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- output stage
* delay_tt.csv, 10 fF row: 73 ps rising, 54 ps falling
xn2 y mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+   ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* 4.5 fF at the output (delay_tt.csv: 73 ps at 10 fF, 128 ps at 20 fF): with a light load, mid's edge kicked y 0.17 V past
* the rail through the output pair's gate-drain capacitance
xcy y VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1
xp2 y mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25
+   ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ctrl_buf
