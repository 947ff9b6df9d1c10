bias start-up from power-down into ten mirror loads
* ============================================================================
* bias.sp  bias start-up, final current and power-down current
* ============================================================================

* ---------------------------------------------------------------- supplies
vdda   vdda   0      {vdd}
vload  vhalf  0      {vdd/2}

* ---------------------------------------------------------------- power-down drive
* high for 2 us, released at 2 us
vpd    pdsrc  0      pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpd    pdsrc  pd     1k

* ---------------------------------------------------------------- bias under test
xdut   vdda   0      pd     nbias  bias
cwire  nbias  0      20f

* ---------------------------------------------------------------- mirror loads
* ten preamp tail devices, drains held near VDDA/2
xm0    d0     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1    d1     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2    d2     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3    d3     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4    d4     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5    d5     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6    d6     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7    d7     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8    d8     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9    d9     nbias  0      0      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0    vhalf  d0     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr1    vhalf  d1     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr2    vhalf  d2     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr3    vhalf  d3     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr4    vhalf  d4     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr5    vhalf  d5     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr6    vhalf  d6     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr7    vhalf  d7     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr8    vhalf  d8     0      sky130_fd_pr__res_high_po w=0.69 l=20
xr9    vhalf  d9     0      sky130_fd_pr__res_high_po w=0.69 l=20

* ---------------------------------------------------------------- analysis
.tran 1n 6u 0 2n

.control
save v(pd) v(vdda) i(vdda) i(vload)
run

* ---------------------------------------------------------------- figures
let released = 2u
let finish = 6u
let itotal = -i(vload)
let half = v(vdda)[0] / 2

let tfall = -1
meas tran tfall when v(pd)=$&half fall=1
let ifinal = -1
meas tran ifinal avg itotal from=5u to=6u
let ipd = -1
meas tran ipd avg i(vdda) from=1.5u to=2u
let ipeak = -1
meas tran ipeak max itotal from=$&released to=$&finish
let tpeak = -1
meas tran tpeak max_at itotal from=$&released to=$&finish
let ilow = -1
meas tran ilow min itotal from=$&tpeak to=$&finish

* last sample outside the 2 % band, found without meas so that a dead bias
* still prints a figure, then the band edge between it and the next sample
let band = 0.02 * abs(ifinal)
let away = (itotal gt ifinal + band) + (itotal lt ifinal - band)
let index = vector(length(itotal))
let last = vecmax(away * index)
let tleave = -1
if last < length(itotal) - 1
  let before = abs(itotal[last] - ifinal) - band
  let after = abs(itotal[last + 1] - ifinal) - band
  let tleave = time[last] + (time[last + 1] - time[last]) * before / (before - after)
end

* a bias below half its nominal 10 uA, or one still outside the band at the
* end, reads as never settled
let start_us = (finish - released) * 1e6
if (tfall > 0) & (ifinal > 5u) & (tleave > tfall)
  let start_us = (tleave - tfall) * 1e6
end

let ibias_ua = ifinal * 1e6
let ipd_na = -ipd * 1e9
let overshoot_pct = 100 * (ipeak - ifinal) / ifinal
let undershoot_pct = 100 * (ifinal - ilow) / ifinal
print start_us ibias_ua ipd_na overshoot_pct undershoot_pct
.endc

.end
