* ============================================================================
* bias.spice  beta-multiplier bias with start-up and power-down
* ============================================================================
* nbias is a diode of exactly W=1 L=2 nfet_01v8. Each mirror instance of the
* same size with its source at VSS carries, with its drain near VDDA/2:
*   tt       1.03 uA
*   ss_cold  0.75 uA
*   ff_hot   1.46 uA
* The current is near PTAT, so a weak-inversion pair biased from it keeps a
* nearly constant gm. Mismatch spread at tt is about 7 % (one sigma, 10 samples).

.subckt bias VDDA VSS pd nbias

* ---------------------------------------------------------------- power-down inverter
* L = 0.5 because an L = 0.15 pfet leaks 34 nA/um when off at ff_hot
xmin   pd_b   pd     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip   pd_b   pd     VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- core
* An AC run with the loop broken at the gates of the K units gave a loop gain
* of 0.43 to 0.45 at tt, ss_cold and ff_hot, falling with frequency, so the
* loop settles without ringing.
* output diode at 1 uA/um, gmid_nfet_01v8_tt L = 2: gm/ID = 13 /V, VGS = 0.69 V
xmn1   nbias  nbias  VSS    VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* eight units of the diode (K = 8) at 0.13 uA/um, so the VGS difference puts about 100 mV on R
xmn2a  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2b  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2d  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2e  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2f  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2g  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2h  pgate  nbias  rtop   VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.25 uA/um, gmid_pfet_01v8_ss_cold L = 2: VSG = 1.17 V, leaving the K = 8 units 0.3 V at 1.62 V
xmp3   nbias  pgate  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4   pgate  pgate  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 96 kOhm at tt in six segments, about 100 mV at 1 uA
xr1    rtop   r1     VSS    sky130_fd_pr__res_high_po w=0.69 l=33
xr2    r1     r2     VSS    sky130_fd_pr__res_high_po w=0.69 l=33
xr3    r2     r3     VSS    sky130_fd_pr__res_high_po w=0.69 l=33
xr4    r3     r4     VSS    sky130_fd_pr__res_high_po w=0.69 l=33
xr5    r4     r5     VSS    sky130_fd_pr__res_high_po w=0.69 l=33
xr6    r5     VSS    VSS    sky130_fd_pr__res_high_po w=0.69 l=33

* ---------------------------------------------------------------- power-down switches
xmoffn nbias  pd     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 0.01 nA off at ff_hot
xmoffp pgate  pd_b   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ under 1 pA off at ff_hot

* ---------------------------------------------------------------- start-up
* kick is precharged while pd is high and floats high after release. xmkick
* then pulls pgate down until nbias rises and xmclr discharges kick, after
* which the start-up path carries no current. xmken blocks the path while
* pd holds pgate high. xckick lifts kick on a supply ramp with pd low.
xmpre  kick   pd_b   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmclr  kick   nbias  VSS    VSS   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ clears kick 20 to 35 ns after nbias passes 0.3 V
xmkick pgate  kick   kfoot  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, holds the start-up peak near 4x final
xmken  kfoot  pd_b   VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xckick kick   VDDA   sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                               $ 34 fF, about twice the rest of the node

* ---------------------------------------------------------------- wire load estimate
cwp    pgate  VSS    2f
cwr    rtop   VSS    2f
cwk    kick   VSS    1f

.ends bias
