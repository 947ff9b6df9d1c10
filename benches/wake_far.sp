ntcsar channel: wake-up at the far end of the range from the kept code
* ============================================================================
* wake_far.sp  sleep at one end of the range, wake at the other
* ============================================================================

* far = 5: converts at 89 percent, sleeps, wakes at 5 percent (kept code 911)
* far = 89: the reverse (kept code 51)
.param far=5
.param rntc_a={far < 50 ? 80910 : 526.3}
.param rntc_b={far < 50 ? 526.3 : 80910}
.param t_ramp=500n
.param t_release={t_ramp+250n}
.param t_pd={t_release+750n}
.param t_swap=6.0u
.param t_wake=6.5u

* ---------------------------------------------------------------- integration
* Trapezoidal integration, damped a little (xmu 0.49 against 0.5). Undamped,
* the run at ss_cold with far = 5 stepped 19 to 75 fs at a time for 0.47 ns
* after the falling clock edge at 6.8135 us, with the channel still powered
* down: the internal body nodes of the plate drivers' devices reversed in
* 2800 of the 3982 steps, at nV to uV, and the run took 13.9 minutes against
* 4.9 damped (doc/failures/wake-far-timestep.md). At tt the damped run reads
* first_excess_lsb 0.207 against 0.213 and takes the same time.
.options xmu=0.49

* ---------------------------------------------------------------- start
* The run starts from 0 V and ramps the supplies in t_ramp with RST_N low,
* as the channel bench does and for the same reason. The release and the
* PD request move with the ramp. The channel is asleep 0.25 us before the
* sensor changes at t_swap, and the far wake-up keeps its time.
vstart start  0 pwl(0 1 {t_ramp+150n} 1 {t_ramp+151n} 0)
.model start_switch sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12

* ---------------------------------------------------------------- supplies and reference
vdda   vdda   0 pwl(0 0 {t_ramp} {vdd})
vddd   vddd   0 pwl(0 0 {t_ramp} {vdd})
vrefs  vref_s 0 pwl(0 0 {t_ramp} {vref})
rref   vref_s vref_b 1
sref   vref_s vref_b start 0 start_switch
cref   vref_b 0 1u
viref  vref_b vref_pin 0

* ---------------------------------------------------------------- sensor
* The NTC changes from rntc_a to rntc_b while the channel sleeps. The 10 nF
* node is brought to its ratio through 1 Ohm during the ramp and for 300 ns
* after the change, standing in for a divider that had long to settle; all
* of it is outside the channel.
rbias  vref_b vin {10000}
rntca  vin    na  {rntc_a}
rntcb  vin    nb  {rntc_b}
sa     na     0   sela 0 sensor_switch
sb     nb     0   selb 0 sensor_switch
cntc   vin    0   10n
bpre   vpre   0   v=v(vref_b)*(time < {t_swap} ? {rntc_a/(rntc_a+10000)} : {rntc_b/(rntc_b+10000)})
rpre   vpre   npre 1
spre   npre   vin selp 0 sensor_switch
vsela  sela   0   pwl(0 1 {t_swap} 1 {t_swap+1n} 0)
vselb  selb   0   pwl(0 0 {t_swap} 0 {t_swap+1n} 1)
vselp  selp   0   pwl(0 1 {t_ramp+150n} 1 {t_ramp+151n} 0 {t_swap} 0 {t_swap+1n} 1 {t_swap+300n} 1 {t_swap+301n} 0)
.model sensor_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* ---------------------------------------------------------------- control pins
* PD is requested during the first conversion, so that its code is kept.
* The clock runs throughout. The pins are driven by logic on VDDD, and RST_N
* is released 200 ns after the ramp, as in the channel bench.
vclkp  clk_p   0 pulse(0 1 0 1n 1n 61.5n 125n)
vrstp  rst_p   0 pwl(0 0 {t_ramp+200n} 0 {t_ramp+201n} 1)
vpdp   pd_p    0 pwl(0 1 {t_release} 1 {t_release+1n} 0 {t_pd} 0 {t_pd+1n} 1 {t_wake} 1 {t_wake+1n} 0)
bclk   clk_s   0 v=v(clk_p)*v(vddd)
brst   rst_s   0 v=v(rst_p)*v(vddd)
bpd    pd_s    0 v=v(pd_p)*v(vddd)
bshift shift_s 0 v=v(vddd)
rclk   clk_s   clk   100
rrst   rst_s   rst   1k
rpd    pd_s    pd    1k
rshift shift_s shift 1k

* ---------------------------------------------------------------- channel
.model ntcsar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ntcsar_ctrl.vvp"] delay=300p
.include $ROOT/spice/channel.spice
.include $ROOT/benches/channel_pins.inc

* ---------------------------------------------------------------- observers
* bench-side readings only, nothing feeds back into the channel
vrn    rn_probe 0 pwl(0 {rntc_a} {t_swap} {rntc_a} {t_swap+1n} {rntc_b})

* ---------------------------------------------------------------- run
.control
save d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 shifted valid ready pd rn_probe vdda xch.vcm xch.top_samp xch.top xch.hold xch.cmp_clk
tran 2n 14.1u

set wr_singlescale
set wr_vecnames
wrdata channel_wave.txt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 shifted valid pd rn_probe vdda
wrdata channel_nodes.txt xch.vcm xch.top_samp xch.top xch.hold xch.cmp_clk
.endc

.end
