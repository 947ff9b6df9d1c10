* ============================================================================
* topsw.spice  boosted top-plate and hold switches with hold capacitor
* ============================================================================
* While top_samp is high, gate sits at about vcm + 0.9 VDDA: xcb carries
* VDDA, and charge sharing with the gate load takes a tenth of it (gate sits
* 1.50 V above vcm at ss_cold, 1.74 V at ff_hot, on a development bench of this
* cell alone). The logic closes the switches only after the pre-load,
* with the top plate within a few LSB of vcm, so that gate stays about
* 0.9 VDDA from both top and vcm.

* The n-wells of the boost PMOS sit on boost, the highest node of the cell.

.subckt topsw VDDA VSS vcm vboot top hold top_samp

* ---------------------------------------------------------------- top_samp inverter
xmin   sampb top_samp VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.65 l=0.5  ad=0.19 as=0.19 pd=1.88 ps=1.88   $ L = 0.5 um: an L = 0.15 um pair leaks 0.2 uA at ff_hot
xmip   sampb top_samp VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
* A fast top_samp edge kicks sampb beyond the rails through the inverter's
* Miller capacitance. The load keeps the kick under 40 mV.
xcsb   sampb VSS  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1                                            $ 50 fF

* ---------------------------------------------------------------- boost capacitor
xcb    boost base sky130_fd_pr__cap_mim_m3_1 w=18  l=18  mult=1                                            $ 0.66 pF, about 10x the load on gate
xcbase base  VSS  sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mult=1                                            $ 0.1 pF, holds the dip of base under 0.1 V at the closing edge
xmpre  VDDA  gate boost boost sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ recharges boost to VDDA in 3 ns
* Slow on purpose: gate must fall before base, or xmtn would see boost on
* its gate with its source at VSS.
xmbot  base  sampb VSS  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42          $ base to VSS in about 5 ns

* ---------------------------------------------------------------- base to vboot
* Base is charged from vboot, a divider of the vcm cell kept for it, so that
* the charge of each closing is not taken from vcm. xmtn is driven from gate,
* so that base rises only after boost has reached gate. With top_samp held
* high from power-up there is no closing edge, and base could float near
* 0.6 VDDA and keep xmon off for good. xmbl gives base a path to vboot then,
* 50 times slower than xmon on gate.
xmtn   vboot gate     base VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ feeds base while xmon charges gate
xmbl   vboot top_samp base VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- boost to gate
xmon   gate  pgate    boost boost sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 0.5 ns on gate, slow enough for xmtn to hold base
xmpgn  pgate top_samp base  VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ turns xmon on at the closing edge
xmpgh  pgate gate     base  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ holds pgate on base once gate is up
xmpgv  pgate top_samp VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ holds xmon off while top_samp is low

* ---------------------------------------------------------------- gate pull-down
* The cascode keeps the pull-down within VDDA while gate is above it. Its
* width keeps mid up until gate has fallen.
xmcas  gate  VDDA  mid VSS    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdis  mid   sampb VSS VSS    sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58          $ gate to VSS in about 1 ns

* ---------------------------------------------------------------- switch gates
* The switches' gates are fed from gate through res_high_po, so that a
* switch that closes with its two sides far apart (top and hold left near
* VSS by an unknown start, with vcm up) passes only the current its plate
* can take at a few tenths of a volt of overdrive
* (doc/failures/hold-switch-start.md). gh (600 kOhm into 50 fF) reaches
* 90 % 76 to 119 ns after top_samp rises, and gt (210 kOhm into 50 fF) 9 to
* 16 ns after it (power-down bench, tt), so the top plate follows its own
* gate. In operation top and hold are within a few LSB of vcm when the
* switches close, 500 ns before the sampling edge. The opening edge, which
* samples, does not pass the resistors: a copy of the cascoded pull-down
* discharges each gate, with loads of about 50 fF on both.
xrgh1  gate  gh1   VSS sky130_fd_pr__res_high_po w=0.35 l=215
xrgh2  gh1   gh2   VSS sky130_fd_pr__res_high_po w=0.35 l=215
xrgh3  gh2   gh    VSS sky130_fd_pr__res_high_po w=0.35 l=215
xcgh   gh    VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1                                                   $ 50 fF
xrgt1  gate  gt1   VSS sky130_fd_pr__res_high_po w=0.35 l=74
xrgt2  gt1   gt2   VSS sky130_fd_pr__res_high_po w=0.35 l=74
xrgt3  gt2   gt    VSS sky130_fd_pr__res_high_po w=0.35 l=74
xmcast gt    VDDA  midt VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ as xmcas
xmdist midt  sampb VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58          $ as xmdis
xmcash gh    VDDA  midh VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ as xmcas
xmdish midh  sampb VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58          $ as xmdis

* ---------------------------------------------------------------- top switch
* Six units of the hold switch, for equal RC on 6.2 pF and on 1.2 pF, so
* that injection and vcm drift are common to top and hold at the opening
* edge, where gt and gh fall through equal pull-downs. Standard Vt and
* L = 1 um keep the off current at junction level (0.09 nA at ff_hot).
* gmid_nfet_01v8_ss_cold, L = 1, VSB = 0.8 V: Vth 0.84 V, which leaves the
* 1.26 V boost 0.42 V of overdrive and the top plate a 5 ns time constant.
xmt1   top   gt    vcm VSS    sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2   top   gt    vcm VSS    sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3   top   gt    vcm VSS    sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4   top   gt    vcm VSS    sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5   top   gt    vcm VSS    sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6   top   gt    vcm VSS    sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- hold switch and capacitor
xmh    hold  gh    vcm VSS    sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58          $ one unit
xch    hold  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 mult=1                                          $ 1.0 pF, with wire and preamp input 1.2 pF

.ends topsw
