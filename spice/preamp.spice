* ============================================================================
* preamp.spice  resistively loaded LVT preamplifier
* ============================================================================
* The pair runs in weak inversion at 0.125 uA/um (gm/ID about 23 /V at tt,
* table gmid_nfet_01v8_lvt_tt, L = 1 um), so its gm follows the tail current
* and not the threshold. Each side is one instance of 8 fingers.

.subckt preamp VDDA VSS pd nbias inp inn outp outn

* ---------------------------------------------------------------- loads
xrln   VDDA  outn  VSS sky130_fd_pr__res_high_po w=0.35 l=90       $ 85 kOhm, gain 10 at 5 uA a side
xrlp   VDDA  outp  VSS sky130_fd_pr__res_high_po w=0.35 l=90       $ 85 kOhm

* ---------------------------------------------------------------- input pair
* 40 um^2 a device keeps the pair's Vth sigma at 1.2 mV.
xm1    outn  inp  tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9   $ 0.125 uA/um, weak inversion
xm2    outp  inn  tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* ---------------------------------------------------------------- tail
* Ten mirror units of the bias cell, 1 uA each.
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
* Holds the tail off even if nbias floats; L = 1 um keeps its leakage off nbias.
xmpd   nbias pd    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends preamp
