* ============================================================================
* vcm.spice  top-plate common-mode divider with wake-up boost
* ============================================================================
* vcm = 12/23 VDDA (0.52 VDDA). Two dividers of equal segments share the
* ratio: the slow one (607 kOhm, 3 uA) runs while powered, the fast one
* (17x wider segments, 52 uA) only while fast is high during wake-up. The
* fast mode must absorb the first tracking's pull on vcm, which starts from
* the kept code, and leave vcm within 2 mV of final at the first sample.

.subckt vcm VDDA VSS pd fast vcm

* ---------------------------------------------------------------- fast inverter
xmfn   fastb fast VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ minimum, drives two gates
xmfp   fastb fast VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9   $ minimum, drives two gates

* ---------------------------------------------------------------- slow divider
* 23 segments of 0.35 x 28 um res_high_po, 26.4 kOhm each
xmsh   stop pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.6 ps=4.6           $ header, 3 kOhm against 290 kOhm; 0.5 um for its power-down leakage
* The header's channel charge would throw the divider's top 2 V past the rails
* at each pd edge; 0.5 pF holds it within 0.1 V.
xcsh   stop VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1
xrs01  stop s01  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs02  s01  s02  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs03  s02  s03  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs04  s03  s04  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs05  s04  s05  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs06  s05  s06  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs07  s06  s07  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs08  s07  s08  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs09  s08  s09  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs10  s09  s10  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs11  s10  vcm  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs12  vcm  s12  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs13  s12  s13  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs14  s13  s14  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs15  s14  s15  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs16  s15  s16  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs17  s16  s17  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs18  s17  s18  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs19  s18  s19  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs20  s19  s20  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs21  s20  s21  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs22  s21  s22  VSS sky130_fd_pr__res_high_po w=0.35 l=28
xrs23  s22  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=28

* ---------------------------------------------------------------- fast divider
* 23 segments of 5.7 x 28 um, 1.55 kOhm each: 8.9 kOhm at vcm into about 15 pF
xmfh   ftop fastb VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.6 as=4.6 pd=33 ps=33        $ header, 400 Ohm against 36 kOhm; 0.5 um for its power-down leakage
xrf01  ftop f01  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf02  f01  f02  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf03  f02  f03  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf04  f03  f04  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf05  f04  f05  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf06  f05  f06  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf07  f06  f07  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf08  f07  f08  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf09  f08  f09  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf10  f09  f10  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf11  f10  vcm  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf12  vcm  f12  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf13  f12  f13  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf14  f13  f14  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf15  f14  f15  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf16  f15  f16  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf17  f16  f17  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf18  f17  f18  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf19  f18  f19  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf20  f19  f20  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf21  f20  f21  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf22  f21  f22  VSS sky130_fd_pr__res_high_po w=5.7 l=28
xrf23  f22  ffoot VSS sky130_fd_pr__res_high_po w=5.7 l=28
xmff   ffoot fast VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5  ad=1.74 as=1.74 pd=12.6 ps=12.6         $ footer, about the header's resistance
* as at the slow header, against the switches' channel charge at each edge
xcfh   ftop  VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1
xcff   ffoot VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1

* ---------------------------------------------------------------- power-down clamp and decoupling
xmpd   vcm pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4          $ pulls vcm to VSS in power-down
xcdec  vcm VSS sky130_fd_pr__cap_mim_m3_1 w=62 l=62 mult=1                                          $ 7.7 pF: a top-plate residue of 60 LSB moves vcm by under 6 mV

.ends vcm
