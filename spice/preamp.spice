* ============================================================================
* preamp.spice  resistively loaded LVT preamplifier
* ============================================================================
* The pair runs in weak inversion, so its gm follows the tail current, which
* the bias cell makes nearly PTAT. Gain and time constant with the latch as
* load, from the comparator bench:
*   tt       9.5    2.1 ns
*   ss_cold  8.6    2.4 ns
*   ff_hot   10.0   2.0 ns
* Input common mode 0.52 VDDA leaves the tail 0.19 V above Vdsat at ss_cold.

.subckt preamp VDDA VSS pd nbias inp inn outp outn

* ---------------------------------------------------------------- loads
* 90 kOhm: 0.45 V of drop at 5 uA a side keeps the latch inputs at VDDA - 0.45 V.
xrln   VDDA  outn  VSS sky130_fd_pr__res_high_po w=0.35 l=90
xrlp   VDDA  outp  VSS sky130_fd_pr__res_high_po w=0.35 l=90

* ---------------------------------------------------------------- input pair
* 40 um^2 a device for 1.4 mV of pair offset sigma. 0.125 uA/um at L = 1 um,
* gmid_nfet_01v8_lvt_tt at VSB = 0.4 V: gm/ID 23 /V, VGS 0.52 V;
* gmid_nfet_01v8_lvt_ss_cold: VGS 0.60 V, tail at 0.24 V. Eight fingers of 5 um.
xm1    outn  inp  tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm2    outp  inn  tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* ---------------------------------------------------------------- tail
* Ten mirror units of the bias cell, 1 uA each at tt.
* gmid_nfet_01v8_ss_cold, L = 2 um, 1 uA/um: Vdsat 0.11 V.
xmt0   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt7   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt8   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt9   tail  nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- power-down
* Holds the tail off even if nbias floats. L = 1 um keeps its leakage off nbias.
xmpd   nbias pd    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends preamp
