ntcsar channel: power-down entry in mid-conversion and power-down current
* ============================================================================
* powerdown.sp  ordered power-down entry, clock stop, sleep current
* ============================================================================
* PD is asserted in cycle 7 of the second (shifted) conversion at 89 percent,
* or RST_N at the same instant with PD left low (entry = 1). The clock runs
* until READY has fallen and stops about 1 us later, as a system
* would stop it. The sensor excitation is switched off with the clock. The
* current is read from the transient once everything has settled.

.param rntc=80910
.param t_ramp=500n
.param t_release={t_ramp+250n}
.param t_pd={t_release+3.5u+7*125n+30n}
.param t_clkstop={t_ramp+8.25u}
.param t_stop={t_ramp+14u}
.param entry=0

* ---------------------------------------------------------------- start
* The run starts from 0 V and ramps the supplies in t_ramp with RST_N low,
* as the channel bench does and for the same reason. Every later time is
* counted from the end of the ramp.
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

* ---------------------------------------------------------------- sensor, excitation switched
* The excitation ramps with the reference, and the 10 nF node follows at
* its ratio through 1 Ohm until 150 ns after the ramp, standing in for a
* divider that had long to settle.
vexc   exc_s  0 pwl(0 0 {t_ramp} {vref} {t_clkstop} {vref} {t_clkstop+100n} 0)
rexc   exc_s  exc 1
rbias  exc    vin {10000}
rntc   vin    0   {rntc}
cntc   vin    0   10n
bpre   vpre   0   v=v(exc_s)*{rntc/(rntc+10000)}
rpre   vpre   npre 1
spre   npre   vin start 0 start_switch

* ---------------------------------------------------------------- control pins
* The pins are driven by logic on VDDD, and the clock source stops in a low
* phase. RST_N is released 200 ns after the ramp, as in the channel bench.
* The entry choice stays in the source lines: a .param derived from entry
* would be fixed before the run's own value of entry is read.
vclkp  clk_p   0 pulse(0 1 0 1n 1n 61.5n 125n)
vrstp  rst_p   0 pwl(0 0 {t_ramp+200n} 0 {t_ramp+201n} 1 {entry > 0.5 ? t_pd : 1} 1 {entry > 0.5 ? t_pd+1n : 1+1n} 0)
vpdp   pd_p    0 pwl(0 1 {t_release} 1 {t_release+1n} 0 {entry > 0.5 ? 1 : t_pd} 0 {entry > 0.5 ? 1+1n : t_pd+1n} 1)
bclk   clk_s   0 v=v(clk_p)*v(vddd)*(time < {t_clkstop})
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

* ---------------------------------------------------------------- run
.include $ROOT/build/stress/channel.save

.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}
.csparam t_sleep={t_stop-2u}
.csparam t_entry={t_pd-5n}

.control
save i(vdda) i(viref) ready pd xch.top vdda xch.track xch.gboost vin
tran 2n $&t_stop

meas tran ia_pd avg i(vdda)  from=$&t_sleep to=$&t_stop
meas tran ir_pd avg i(viref) from=$&t_sleep to=$&t_stop
let ianalog_ua = -ia_pd * 1e6 + ir_pd * 1e6
echo "ianalog_ua = $&ianalog_ua"

* ready falls once the entry is complete; the clock stops at t_clkstop.
* Its last fall is taken, because READY can pulse before the logic's
* first clock edge clears it. It is counted from the end of the ramp.
meas tran ready_low when v(ready)=0.9 fall=last
let ready_low_us = (ready_low - t_ramp) * 1e6
echo "ready_low_us = $&ready_low_us"

* top plate from PD to the end
meas tran top_min min v(xch.top) from=$&t_entry to=$&t_stop
meas tran top_max max v(xch.top) from=$&t_entry to=$&t_stop
echo "top_min_v = $&top_min"
echo "top_max_v = $&top_max"

* gboost's first ramp after wake-up, for benches/poweron_post.py
set wr_singlescale
set wr_vecnames
wrdata poweron_wave.txt vdda pd xch.track xch.gboost vin xch.top
.endc

.include $ROOT/build/stress/channel.ctl

.end
