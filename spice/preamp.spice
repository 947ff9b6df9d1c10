* ============================================================================
* preamp.spice  cascoded LVT preamplifier with resistor loads
* ============================================================================
* The pair runs in weak inversion, so its gm follows the tail current, which
* the bias cell makes nearly PTAT. Gain and time constant with the latch as
* load, from the comparator bench:
*   tt       10.6   4.85 ns
*   ss_cold  9.4    6.04 ns
*   ff_hot   11.3   4.04 ns
* Input common mode 0.52 VDDA leaves the tail 0.18 V above Vdsat at ss_cold.
* Cascodes keep the latch's precharge kick off the pair. Before the band
* limit, over the channel bench (schematic, rntc 80910), the outputs rose to
* 2.47 V at tt and 2.84 V at ff_hot for a few ns, while the pair saw at most
* 1.57 V and 1.71 V.

.subckt preamp VDDA VSS pd nbias inp inn outp outn

* ---------------------------------------------------------------- loads
* 90 kOhm: 0.45 V of drop at 5 uA a side keeps the latch inputs at VDDA - 0.45 V.
xrln   VDDA  outn  VSS sky130_fd_pr__res_high_po w=0.35 l=90
xrlp   VDDA  outp  VSS sky130_fd_pr__res_high_po w=0.35 l=90

* ---------------------------------------------------------------- band limit
* 25 fF across the outputs sets the differential time constant near 5 ns at
* tt, which cuts the input noise integrated over the band from 0.24 to 0.09
* LSB rms (model's .noise run, tt) and still settles the MSB step to 0.5 LSB
* in under 40 ns at ss_cold.
* Drawn as two halves in opposite directions, so that each output carries
* one bottom plate: 2.21 x 2.21 um each is half of the 3.2 x 3.2 um MIM
* (area and perimeter terms of the model, within 0.1 %).
xcbw1  outp  outn sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21
xcbw2  outn  outp sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21

* ---------------------------------------------------------------- input pair
* 40 um^2 a device for 1.4 mV of pair offset sigma. 0.125 uA/um at L = 1 um,
* gmid_nfet_01v8_lvt_tt at VSB = 0.4 V: gm/ID 23 /V, VGS 0.52 V;
* gmid_nfet_01v8_lvt_ss_cold: VGS 0.60 V, tail at 0.24 V (0.28 V in the
* comparator bench). Eight fingers of 5 um.
xm1    dn    inp  tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm2    dp    inn  tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* ---------------------------------------------------------------- cascodes
* Standard Vt with the gate on VDDA. gmid_nfet_01v8_ss_cold, L = 0.5 um,
* VSB = 0.8 V: 0.7 uA/um at VGS 0.86 V, so the pair drains sit at 0.78 V and
* the pair keeps 0.50 V and the cascode 0.50 V of VDS at ss_cold (comparator
* bench). At ff_hot the cascode keeps 0.20 V. The 34 fF MIM on each pair
* drain stops the input's step at power-up from lifting that node above
* VDDA while the cascode is off.
xmcn   outn  VDDA dn   VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcp   outp  VDDA dp   VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdn   dn    VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdp   dp    VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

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
