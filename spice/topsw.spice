* ============================================================================
* topsw.spice  boosted top-plate and hold switches with hold capacitor
* ============================================================================
* The gate node gate sits at vcm + VDDA (less charge sharing with the switch
* gates) while top_samp is high and at VSS while it is low. The n-wells of the
* three boost PMOS sit on boost, the highest node of the cell.

.subckt topsw VDDA VSS vcm top hold top_samp

* ---------------------------------------------------------------- top_samp inverter
xmin   sampb top_samp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88    $ L = 0.5 um: 0.2 uA less leakage at ff_hot
xmip   sampb top_samp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ L = 0.5 um: 0.2 uA less leakage at ff_hot
xcsb   sampb VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1                                          $ 50 fF, keeps the Miller kick of a fast top_samp edge off the rails

* ---------------------------------------------------------------- boost capacitor
xcb    boost base sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mult=1                                                $ 0.17 pF
* The long, narrow pull-down lets gate fall before base, so that xmtn never
* sees gate at boost with base at VSS.
xmbot  base  sampb VSS  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ base to VSS in about 5 ns
xmpre  VDDA  gate  boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ recharges boost to VDDA in the off phase, 3 ns

* ---------------------------------------------------------------- base to vcm
* Driven from gate, so that base lifts only once boost is on gate.
xmtn   vcm   gate  base VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ feeds base while xmon charges gate

* ---------------------------------------------------------------- boost to gate
xmon   gate  pgate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ connects boost to gate in the on phase
xmpgn  pgate top_samp base VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls pgate to base, beats xmpgp at the on edge
xmpgh  pgate gate  base VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds pgate on base once gate is up
xmpgp  pgate gate  boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds xmon off while gate is low

* ---------------------------------------------------------------- gate pull-down
* The cascode keeps the pull-down within 1.98 V while gate is at vcm + VDDA.
xmcas  gate  VDDA  mid  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ cascode, Vds under VDDA
xmdis  mid   sampb VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ beats xmon while pgate rises

* ---------------------------------------------------------------- top switch
* Six units of the hold switch, for the same RC on 6.2 pF as on 1.03 pF.
* Standard Vt and L = 1 um keep the off current at junction level.
xmt1   top  gate vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ unit, 10 kOhm at ss_cold
xmt2   top  gate vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3   top  gate vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4   top  gate vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5   top  gate vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6   top  gate vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- hold switch and capacitor
xmh    hold gate vcm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ unit, 10 kOhm at ss_cold
xch    hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 mult=1                                          $ 1.0 pF, with the preamp input 1/6 of the top node

.ends topsw
