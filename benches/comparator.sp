comparator decision time after a 256 LSB opposite input
* ============================================================================
* comparator.sp  comparator decision with 0.5 LSB overdrive, both signs
* ============================================================================
* The array is one MIM of 1085 units (5.91 pF), so a step of VREF/1085 at its
* far plate moves the top plate by exactly one LSB whatever the parasitics.
* Each conversion samples, decides a 256 LSB input, then a 0.5 LSB input of
* the other sign. The first ends high, the second low.

.param vdda  = {vdd}
.param lsb   = {vref/1085}
.param vmid  = {vref/2}
.param per   = 125n
.param tr    = 1n

* ---------------------------------------------------------------- timing
* Sampling instants ts1 and ts2 (top_samp falling). Each decision has its DAC
* step on a rising clock edge and cmp_clk high over the next half period.
.param ts1   = 2u
.param ts2   = 3u

* ---------------------------------------------------------------- supply, bias, vcm
vdd    vdda   0      {vdda}
vpd    pd     0      0
xbias  vdda   0      pd     nbias   bias
vfast  fasts  0      pwl(0 {vdda} 1u {vdda} {1u+tr} 0)
rfast  fasts  fast   1k
xvcm   vdda   0      pd     fast    vcm     vboot  vcm

* ---------------------------------------------------------------- top switch and hold
vsamp  samps  0      pwl(0 {vdda} {ts1} {vdda} {ts1+tr} 0
+                        {ts1+3.5*per} 0 {ts1+3.5*per+tr} {vdda} {ts2} {vdda} {ts2+tr} 0)
rsamp  samps  sampi  1k
xbsamp vdda   0      sampi  samp    ctrl_buf
xtopsw vdda   0      vcm    vboot   top     hold   samp   topsw

* ---------------------------------------------------------------- array stand-in
* 400 Ohm gives the drivers' 2.4 ns on the array.
xcdac  top    bot    sky130_fd_pr__cap_mim_m3_1 w=54.2 l=54.2
rdrv   bot    drv    400
vdrv   drv    0      ac 1 pwl(0 {vmid}
+                        {ts1+per} {vmid} {ts1+per+tr} {vmid-256*lsb}
+                        {ts1+2*per} {vmid-256*lsb} {ts1+2*per+tr} {vmid+0.5*lsb}
+                        {ts2+per} {vmid+0.5*lsb} {ts2+per+tr} {vmid+256.5*lsb}
+                        {ts2+2*per} {vmid+256.5*lsb} {ts2+2*per+tr} {vmid})

* ---------------------------------------------------------------- preamp, latch, output buffer
* The preamp and the latch have their own supply sources for their currents.
vddp   vddp   0      {vdda}
vddl   vddl   0      {vdda}
xpre   vddp   0      pd     nbias   top     hold   outp   outn   preamp
vclk   clks   0      pwl(0 0
+                        {ts1+1.5*per} 0 {ts1+1.5*per+tr} {vdda} {ts1+2*per} {vdda} {ts1+2*per+tr} 0
+                        {ts1+2.5*per} 0 {ts1+2.5*per+tr} {vdda} {ts1+3*per} {vdda} {ts1+3*per+tr} 0
+                        {ts2+1.5*per} 0 {ts2+1.5*per+tr} {vdda} {ts2+2*per} {vdda} {ts2+2*per+tr} 0
+                        {ts2+2.5*per} 0 {ts2+2.5*per+tr} {vdda} {ts2+3*per} {vdda} {ts2+3*per+tr} 0)
rclk   clks   clk    1k
xlatch vddl   0      clk    outp    outn    out    latch
xbout  vdda   0      out    cmp     ctrl_buf

* ---------------------------------------------------------------- estimated wire loads
cwtop  top    0      150f
cwhold hold   0      30f
cwvcm  vcm    0      50f
cwout  cmp    0      5f

* Coarse steps misjudge the StrongARM's regeneration (failure note
* comparator-timestep).
.options trtol=1
.tran 1n 3.45u

* ---------------------------------------------------------------- figures
* decision_ns is the slower of the two 0.5 LSB decisions, from cmp_clk to out,
* both at VDDA/2. A decision counts only if out starts on the other side and
* ends, 1 ns before cmp_clk falls, on the side that the input calls for.
* Anything else prints 1000 ns.
.save v(top) v(hold) v(clk) v(out) v(outp) v(outn) v(xpre.tail) v(vdda) i(vddp) i(vddl)

.control
run
let half   = vecmax(v(vdda))/2
let diff   = v(top) - v(hold)
let gain   = (v(outp) - v(outn))/(v(top) - v(hold))

* clock edges of the 0.5 LSB decisions (second and fourth cmp_clk pulses)
meas tran tup when v(clk)=$&half rise=2
meas tran tdn when v(clk)=$&half rise=4
let tupend = tup + 61n
let tdnend = tdn + 61n

* out rising after the positive 0.5 LSB input, at its last crossing
let dup = 1000
meas tran ubefore find v(out) at=$&tup
meas tran uafter  find v(out) at=$&tupend
if ubefore lt half
  if uafter gt half
    meas tran oup when v(out)=$&half rise=last from=$&tup to=$&tupend
    let dup = (oup - tup)*1e9
  end
end

* out falling after the negative 0.5 LSB input
let ddn = 1000
meas tran dbefore find v(out) at=$&tdn
meas tran dafter  find v(out) at=$&tdnend
if dbefore gt half
  if dafter lt half
    meas tran odn when v(out)=$&half fall=last from=$&tdn to=$&tdnend
    let ddn = (odn - tdn)*1e9
  end
end

let decision = dup
if ddn gt dup
  let decision = ddn
end

* tail voltage and small-signal checks at the same edges; the post script
* takes the tail's saturation voltage from the sizing table, because an
* extraction renumbers the devices that an @m probe would name
meas tran tup_v find v(xpre.tail) at=$&tup
meas tran tdn_v find v(xpre.tail) at=$&tdn
let tailv = tup_v
if tdn_v lt tup_v
  let tailv = tdn_v
end
let tupin = tup - 2n
meas tran gup  find gain at=$&tupin

* supply currents: the preamp while sampling, the latch once decided with
* cmp_clk high and in precharge
meas tran ipre avg i(vddp) from=1.9u to=2u
meas tran ilhi avg i(vddl) from=2.22u to=2.248u
meas tran illo avg i(vddl) from=2.27u to=2.31u
let preua  = -ipre*1e6
let idlena = abs(ilhi)*1e9
if abs(illo)*1e9 gt idlena
  let idlena = abs(illo)*1e9
end

* the 256 LSB input against the sampled level, for one LSB at the top plate
let tstep = 2u + 125n
let tbig  = tstep + 60n
meas tran base find diff at=$&tstep
meas tran big  find diff at=$&tbig
let lsbmv = (base - big)*1e3/256

echo "decision_rise_ns = $&dup"
echo "decision_fall_ns = $&ddn"
echo "decision_ns = $&decision"
echo "tail_v = $&tailv"
echo "lsb_mv = $&lsbmv"
echo "preamp_gain = $&gup"
echo "preamp_ua = $&preua"
echo "latch_idle_na = $&idlena"

* preamp bandwidth with the latch in precharge as its load
ac dec 20 100k 10g
let hac  = mag((v(outp) - v(outn))/(v(top) - v(hold)))
let hdc  = hac[0]
let h3db = hdc/sqrt(2)
meas ac f3db when hac=$&h3db fall=1
let tauns = 1e9/(2*pi*f3db)
echo "preamp_gain_ac = $&hdc"
echo "preamp_tau_ns = $&tauns"
.endc

.end
