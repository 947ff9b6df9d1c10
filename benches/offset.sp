comparator offset from a slow input ramp under mismatch
* ============================================================================
* offset.sp  comparator input offset from up and down ramps
* ============================================================================
* After sampling, the array's far plate ramps the top plate from about -6 mV
* to +6 mV against hold and back, while cmp_clk decides every cycle. Each ramp
* gives the midpoint of the two inputs (top minus hold, 1 ns before the clock
* edge) around its first change of decision, and the offset is their mean.

.param vdda  = {vdd}
.param vmid  = {vref/2}
.param span  = 7.35m
.param per   = 125n
.param tr    = 1n
.param ncyc  = 24
.param ts    = 1.5u
.param tup   = {ts+per}
.param tturn = {tup+ncyc*per}
.param tdown = {tturn+per/2}
.param tend  = {tdown+ncyc*per}

* Coarse steps misjudge the StrongARM's regeneration (failure note
* comparator-timestep). trtol = 1 gives the offset of reltol = 1e-5 within
* 0.01 mV.
.options trtol=1

* ---------------------------------------------------------------- supply, bias, vcm
vdd    vdda   0      {vdda}
vpd    pd     0      0
xbias  vdda   0      pd     nbias   bias
vfast  fasts  0      pwl(0 {vdda} 1u {vdda} {1u+tr} 0)
rfast  fasts  fast   1k
xvcm   vdda   0      pd     fast    vcm     vboot  vcm

* ---------------------------------------------------------------- top switch and hold
vsamp  samps  0      pwl(0 {vdda} {ts} {vdda} {ts+tr} 0)
rsamp  samps  sampi  1k
xbsamp vdda   0      sampi  samp    ctrl_buf
xtopsw vdda   0      vcm    vboot   top     hold   samp   topsw

* ---------------------------------------------------------------- array stand-in and ramp
xcdac  top    bot    sky130_fd_pr__cap_mim_m3_1 w=54.2 l=54.2
rdrv   bot    drv    400
* The half-period pause at the top puts the down ramp's clock edges halfway
* between the up ramp's.
vdrv   drv    0      pwl(0 {vmid} {tup} {vmid} {tup+tr} {vmid-span}
+                        {tturn} {vmid+span} {tdown} {vmid+span} {tend} {vmid-span})

* ---------------------------------------------------------------- preamp, latch, output buffer
xpre   vdda   0      pd     nbias   top     hold   outp   outn   preamp
vclk   clks   0      pulse(0 {vdda} {ts+1.5*per} {tr} {tr} {per/2-tr} {per})
rclk   clks   clk    1k
xlatch vdda   0      clk    outp    outn    out    latch
xbout  vdda   0      out    cmp     ctrl_buf

* ---------------------------------------------------------------- estimated wire loads
cwtop  top    0      150f
cwhold hold   0      30f
cwvcm  vcm    0      50f
cwout  cmp    0      5f

.tran 1n {tend}
.save v(top) v(hold) v(out) v(vdda)

* ---------------------------------------------------------------- figure
* Decisions are read 40 ns after each clock edge, because out can pulse high
* during a low decision that repeats a low one. A ramp that starts on the
* wrong decision or never changes prints 1000.
.control
run
let diff = v(top) - v(hold)

* onto a 1 ns grid, so that a time is an index
linearize v(out) v(vdda) diff

* per, ncyc and the first clock edge repeat the parameters above
let half   = vecmax(v(vdda))/2
let per    = 125n
let ncyc   = 24
let tclk0  = 1.5u + 1.5*per
let decide = vector(2*ncyc)
let input  = vector(2*ncyc)

let k = 0
while k lt 2*ncyc
  let tcyc = tclk0 + k*per
  let nread = floor(tcyc/1n + 0.5) + 40
  let nin   = floor(tcyc/1n + 0.5) - 1
  let decide[k] = v(out)[nread] gt half
  let input[k]  = diff[nin]
  let k = k + 1
end

* first change on each ramp
let up = 1000
let k = 1
while k lt ncyc
  if decide[k] gt decide[k-1]
    if up eq 1000
      let up = (input[k] + input[k-1])/2
    end
  end
  let k = k + 1
end
let down = 1000
let k = ncyc + 1
while k lt 2*ncyc
  if decide[k] lt decide[k-1]
    if down eq 1000
      let down = (input[k] + input[k-1])/2
    end
  end
  let k = k + 1
end

let offset = 1000
if decide[0] eq 0
  if decide[ncyc] eq 1
    if up lt 1
      if down lt 1
        let offset = (up + down)/2*1e3
      end
    end
  end
end
let upmv = up*1e3
let downmv = down*1e3
echo "offset_up_mv = $&upmv"
echo "offset_down_mv = $&downmv"
echo "offset_mv = $&offset"
.endc

.end
