topsw off current with the top plate 0.8 V above and below vcm
* ============================================================================
* topsw_leak.sp  top switch off current at vcm plus and minus 0.8 V
* ============================================================================
* Each top plate hangs on an 80 pF MIM whose far plate is stepped by 0.8 V
* after the switches open. Once the step has settled, the current through the
* step source is the current between the top plate and the cell, and its
* average over 2 us is the off current.

.param vstep = 0.8
.param vdda  = {vdd}

* ---------------------------------------------------------------- supply and vcm
vdd    vdda  0     {vdda}
vpd    pd    0     0
vfast  fasts 0     pwl(0 {vdda} 0.6u {vdda} 0.601u 0)
rfast  fasts fast  1k
xvcm   vdda  0     pd fast vcm  vboot vcm

* ---------------------------------------------------------------- top_samp
* High while vcm settles, low from 1 us on.
vsamp  samps 0     pwl(0 {vdda} 1u {vdda} 1.001u 0)
rsamp  samps sampi 1k
xbsamp vdda  0     sampi samp ctrl_buf

* ---------------------------------------------------------------- top plate above vcm
xhi    vdda  0     vcm vboot tophi holdhi samp topsw
xchi   tophi farhi sky130_fd_pr__cap_mim_m3_1 w=200 l=200
rhi    farhi srchi 1k
vhi    srchi 0     pwl(0 0 1.5u 0 1.6u {vstep})

* ---------------------------------------------------------------- top plate below vcm
xlo    vdda  0     vcm vboot toplo holdlo samp topsw
xclo   toplo farlo sky130_fd_pr__cap_mim_m3_1 w=200 l=200
rlo    farlo srclo 1k
vlo    srclo 0     pwl(0 0 1.5u 0 1.6u {-vstep})

* ---------------------------------------------------------------- preamp input load
choldhi holdhi 0   150f
choldlo holdlo 0   150f

.tran 1n 6u

* ---------------------------------------------------------------- figures
.meas tran ihi      avg i(vhi) from=4u to=6u
.meas tran ilo      avg i(vlo) from=4u to=6u
.meas tran dvhi     find par('v(tophi)-v(vcm)') at=5u
.meas tran dvlo     find par('v(toplo)-v(vcm)') at=5u
.meas tran ileak_na param='max(abs(ihi),abs(ilo))*1e9'

.end
