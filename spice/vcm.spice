* ============================================================================
* vcm.spice  top-plate common mode and boost base supply
* ============================================================================
* vcm = 12/23 VDDA (0.52 VDDA). Two dividers of 23 segments share the ratio:
* the slow one (1.21 MOhm, 1.5 uA) runs while powered, the fast one (41x its
* conductance, about 63 uA) only while fast is high during wake-up. The fast
* mode must absorb the first tracking's pull on vcm, which starts from the
* kept code, and leave vcm within 2 mV of its value in operation at the first
* sample.
*
* The top and hold switches' boost base takes about 0.2 pC at each closing.
* Taken from vcm, that charge held vcm 22 to 35 mV below its first-sample
* value within 6 us of operation, so it comes from a divider of its own
* (vboot, 1.5 uA), which follows vcm through xmlk while fast is high.

.subckt vcm VDDA VSS pd fast vcm vboot

* ---------------------------------------------------------------- fast and pd inverters
xmfn   fastb fast VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, drives two gates
xmfp   fastb fast VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ minimum, drives two gates
xmpn   pdb   pd   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, drives one gate
xmpp   pdb   pd   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ minimum, drives one gate

* ---------------------------------------------------------------- slow divider
* 23 segments of 0.35 x 56 um res_high_po, 52.8 kOhm each. The header and
* footer are sized so that the slow ratio sits within 0.6 mV of the fast
* one at tt, ss_cold and ff_hot (operating point of the cell alone); with
* the header only, it sat 3.4 mV above at tt.
xmsh   stop  pd  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6     $ header, matched to the fast divider's
xmsf   sfoot pdb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.4 ps=1.4     $ footer, matched to the fast divider's
* against the header's and footer's channel charge at each pd edge
xcsh   stop  VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1                                       $ 50 fF
xcsf   sfoot VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1                                       $ 50 fF
xrs01  stop  s01  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs02  s01   s02  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs03  s02   s03  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs04  s03   s04  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs05  s04   s05  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs06  s05   s06  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs07  s06   s07  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs08  s07   s08  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs09  s08   s09  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs10  s09   s10  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs11  s10   vcm  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs12  vcm   s12  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs13  s12   s13  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs14  s13   s14  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs15  s14   s15  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs16  s15   s16  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs17  s16   s17  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs18  s17   s18  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs19  s18   s19  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs20  s19   s20  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs21  s20   s21  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs22  s21   s22  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrs23  s22   sfoot VSS sky130_fd_pr__res_high_po w=0.35 l=56

* ---------------------------------------------------------------- fast divider
* 23 segments of 6.9 x 28 um, 1.28 kOhm each: 7.4 kOhm at vcm into about 17 pF.
* The segments, header and footer are 1.2x the width they had before vboot,
* whose 2 pF hangs on vcm through xmlk during wake-up: at 5.7 um, vcm still
* moved by 12.6 mV/us at the first sample at ss_cold after a far-end wake.
xmfh   ftop fastb VDDA VDDA sky130_fd_pr__pfet_01v8 w=19.4 l=0.5 ad=5.6 as=5.6 pd=40 ps=40      $ header, 1.2x with the segments; 0.5 um for its power-down leakage
xrf01  ftop f01  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf02  f01  f02  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf03  f02  f03  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf04  f03  f04  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf05  f04  f05  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf06  f05  f06  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf07  f06  f07  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf08  f07  f08  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf09  f08  f09  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf10  f09  f10  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf11  f10  vcm  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf12  vcm  f12  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf13  f12  f13  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf14  f13  f14  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf15  f14  f15  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf16  f15  f16  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf17  f16  f17  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf18  f17  f18  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf19  f18  f19  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf20  f19  f20  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf21  f20  f21  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf22  f21  f22  VSS sky130_fd_pr__res_high_po w=6.9 l=28
xrf23  f22  ffoot VSS sky130_fd_pr__res_high_po w=6.9 l=28
xmff   ffoot fast VSS VSS sky130_fd_pr__nfet_01v8 w=7.3 l=0.5  ad=2.1 as=2.1 pd=15.2 ps=15.2         $ footer, about the header's resistance, 1.2x with the segments
* as at the boost base divider's header, against the switches' channel charge at each edge
xcfh   ftop  VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1
xcff   ffoot VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1

* ---------------------------------------------------------------- boost base divider
* 23 segments of 0.35 x 56 um, tapped as vcm. Its ratio need not match:
* the boost base only sets the switches' gate drive.
xmbh   btop pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.6 ps=4.6           $ header, 3 kOhm against 1.2 MOhm; 0.5 um for its power-down leakage
* The header's channel charge would throw the divider's top 2 V past the rails
* at each pd edge; 0.5 pF holds it within 0.1 V.
xcbh   btop VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1
xrb01  btop b01   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb02  b01  b02   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb03  b02  b03   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb04  b03  b04   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb05  b04  b05   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb06  b05  b06   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb07  b06  b07   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb08  b07  b08   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb09  b08  b09   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb10  b09  b10   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb11  b10  vboot VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb12  vboot b12  VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb13  b12  b13   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb14  b13  b14   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb15  b14  b15   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb16  b15  b16   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb17  b16  b17   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb18  b17  b18   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb19  b18  b19   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb20  b19  b20   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb21  b20  b21   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb22  b21  b22   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xrb23  b22  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=56
xcvb   vboot VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1                                        $ 2 pF: a closing takes the base to about 85 % of vboot at once

* The boost base must be up with vcm at wake-up and in the ordered power-down
* entry, where the top plate is held while the plates move. xmlk ties vboot
* to vcm while fast is high, with an LVT device for its drive at ss_cold.
xmlk   vcm  fast vboot VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 um against its off current at ff_hot

* ---------------------------------------------------------------- power-down clamps and decoupling
xmpd   vcm   pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4        $ pulls vcm to VSS in power-down
xmpb   vboot pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4        $ pulls vboot to VSS in power-down
xcdec  vcm VSS sky130_fd_pr__cap_mim_m3_1 w=62 l=62 mult=1                                          $ 7.7 pF: a top-plate residue of 60 LSB moves vcm by under 6 mV

.ends vcm
