* ============================================================================
* cdac_drivers.spice  input switches and rail drivers of the DAC plates
* ============================================================================
* Each plate tracks vin through a boosted NMOS and a PMOS beside it while
* track is high, and is driven to VREF or VSS by dac[i] only while drv_en is
* high and pd is low. With both low the plate floats. Every PMOS is 0.25 um
* long: at ff_hot a 0.15 um PMOS leaks 0.2 uA/um with VREF across it, 6000
* times a 0.25 um one. The shift plate is never tracked: it sits at VREF, and
* at VSS while shift_dn or pd is high. pd also holds every plate at VSS
* through a weak keeper.

* ---------------------------------------------------------------- bit slice
* wn, wp: rail drivers that settle the slice's plate well inside a trial's
* 62.5 ns, with a time constant under 3 ns, except the 0.42 um PMOS of bot2
* to bot0, which slews its plate to VREF in 1.4 to 5 ns (bit slices below)
.subckt cdac_slice VDDA VSS VREF vin gboost gtb en enb dac pd bot wn=0.42 wp=1 wt=0.42
xmsw   vin  gboost bot  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ input switch: 3 kOhm, tau 8 ns on the MSB, 1 fF of gate
xmswp  bot  gtb    vin  VDDA sky130_fd_pr__pfet_01v8 w={wt} l=0.25 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}  $ starts a plate at VREF as early as one at VSS
xmnap  pg   dac    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ nand2, minimum
xmnbp  pg   en     VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ nand2, minimum
xmnan  pg   dac    pn   VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ nand2 stack
xmnbn  pn   en     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ nand2 stack
xcpn   pn   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1                                      $ holds the stack node near VSS when en falls with dac high
xmoap  no   dac    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ nor2 stack
xmobp  ng   enb    no   VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ nor2 stack
xcno   no   VDDA   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1                                      $ holds the stack node near VDDA when enb rises
xmoan  ng   dac    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ nor2, minimum
xmobn  ng   enb    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ nor2, minimum
xmdp   bot  pg     VREF VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}  $ to VREF
xmdn   bot  ng     VSS  VSS  sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}  $ to VSS
xmkp   bot  pd     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4   $ power-down keeper; l = 0.5: at l = 2 its channel charge kicked bot0 0.24 V below VSS as pd fell
.ends cdac_slice

.subckt cdac_drivers VDDA VSS VREF vin gboost track drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 shift_dn pd
+ bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd bots

* ---------------------------------------------------------------- enable
* en = drv_en and not pd; enb its complement
xmeip  drvb  drv_en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmein  drvb  drv_en VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmeap  eo    drvb   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ nor2 stack, drives 12 slices
xmebp  en    pd     eo   VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6
xceo   eo    VDDA   sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=1                                      $ 10 fF: holds the stack node near VDDA when drvb rises with pd high
xmean  en    drvb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmebn  en    pd     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmbip  enb   en     VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ drives 12 slices
xmbin  enb   en     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ---------------------------------------------------------------- PMOS track gate
* gtb falls through 2600 squares of res_high_po as gboost rises, so that
* the PMOS of a plate at VREF turns on early in the ramp, as the NMOS of a
* plate at VSS does: at tt gtb passes 0.8 V 22 ns after track rises, and
* gboost 0.6 V after 10 ns (power-down bench). At the length of gboost's
* first res_high_po it came 25 ns late, and a plate at vin followed the top
* plate's rise.
xmtip  tbi   track  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmtin  tbi   track  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* gtb returns to VDDA at once when track falls, past the resistors
xmtup  gtb   track  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrt1   tbi   gt1    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrt2   gt1   gt2    VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrt3   gt2   gtb    VSS sky130_fd_pr__res_high_po w=0.35 l=300

* ---------------------------------------------------------------- bit slices
* MSB 2.8 pF: 1.8 um NMOS and 8 um PMOS give about 390 and 450 Ohm at ss,
* -40 C. At the pre-load 572 - 61 = 511 the MSB falls while bot8 to bot6 and
* the shift plate rise, and the floating top plate follows whichever is
* faster, so the NMOS width is a balance: at 2 um the MSB led at ss_cold and
* pulled bot8 0.39 V below VSS, at 1 um it lagged and kicked the plates at
* VREF above it (doc/failures/preload-after-572-stress.md). wt: the MSB
* and bot8 track PMOS hold a plate already at vin while the top plate rises
* in the first tracking. bot7 and bot6: a 1 um NMOS holds the plate within 0.1 V of VSS while the
* MSB pulls the top plate down in the ordered entry (0.42 um let bot6 go
* to -0.2 V). bot2 to bot0: a 0.42 um PMOS kicks the plate less past VREF
* as it turns off than 1 um did. At L = 0.25 um its current lies between
* the 0.15 and 0.5 um rows of gmid_pfet_01v8_ss_cold (81 and 23 uA/um),
* 10 to 34 uA, which slews 4 units and their wiring (30 fF) in 1.4 to 5 ns.
xs9    VDDA VSS VREF vin gboost gtb en enb dac9 pd bot9 cdac_slice wn=1.8  wp=8 wt=4
xs8    VDDA VSS VREF vin gboost gtb en enb dac8 pd bot8 cdac_slice wn=1    wp=4 wt=2
xs7    VDDA VSS VREF vin gboost gtb en enb dac7 pd bot7 cdac_slice wn=1    wp=2
xs6    VDDA VSS VREF vin gboost gtb en enb dac6 pd bot6 cdac_slice wn=1    wp=1   
xs5    VDDA VSS VREF vin gboost gtb en enb dac5 pd bot5 cdac_slice wn=0.42 wp=1   
xs4    VDDA VSS VREF vin gboost gtb en enb dac4 pd bot4 cdac_slice wn=0.42 wp=1    
xs3    VDDA VSS VREF vin gboost gtb en enb dac3 pd bot3 cdac_slice wn=0.42 wp=1    
xs2    VDDA VSS VREF vin gboost gtb en enb dac2 pd bot2 cdac_slice wn=0.42 wp=0.42 
xs1    VDDA VSS VREF vin gboost gtb en enb dac1 pd bot1 cdac_slice wn=0.42 wp=0.42 
xs0    VDDA VSS VREF vin gboost gtb en enb dac0 pd bot0 cdac_slice wn=0.42 wp=0.42 

* ---------------------------------------------------------------- dummy plate
* tracks with the array, at VSS whenever the drivers are enabled
xmdsw  vin   gboost botd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ as the bit switches
xmdswp botd  gtb    vin  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ as the bit switches
xmddn  botd  en     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ one unit
xmdkp  botd  pd     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4   $ power-down keeper, as xmkp

* ---------------------------------------------------------------- shift plate
* VREF while shift_dn and pd are low, else VSS; 332 fF
xmsip  sdb   shift_dn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmsin  sdb   shift_dn VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpip  pdb   pd     VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmpin  pdb   pd     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmsap  pgs   sdb    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ nand2
xmsbp  pgs   pdb    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmsan  pgs   sdb    psn  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmsbn  psn   pdb    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xcpsn  psn   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1                                      $ as xcpn
xmsop  nso   sdb    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ nor2
xmsoq  ngs   pd     nso  VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcnso  nso   VDDA   sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=1                                      $ 10 fF, as xceo
xmson  ngs   sdb    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmsom  ngs   pd     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* 4.5 fF on each driver gate: shift_dn's edge dipped ngs below VSS while
* bots sat at VREF (xmshn, 1.97 V at tt)
xcpgs  pgs   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1
xcngs  ngs   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1
xmshp  bots  pgs    VREF VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ 1.5 kOhm, 0.5 ns
xmshn  bots  ngs    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ 1.2 kOhm, 0.4 ns
xmskp  bots  pd     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4   $ power-down keeper, as xmkp

.ends cdac_drivers
