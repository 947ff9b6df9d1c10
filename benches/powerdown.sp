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
.param t_release=250n
.param t_pd={t_release+3.5u+7*125n+30n}
.param t_clkstop=8.25u
.param entry=0

* ---------------------------------------------------------------- supplies and reference
vdda   vdda   0 {vdd}
vddd   vddd   0 {vdd}
vrefs  vref_s 0 {vref}
rref   vref_s vref_b 1
cref   vref_b 0 1u
viref  vref_b vref_pin 0

* ---------------------------------------------------------------- sensor, excitation switched
vexc   exc_s  0 pwl(0 {vref} {t_clkstop} {vref} {t_clkstop+100n} 0)
rexc   exc_s  exc 1
rbias  exc    vin {10000}
rntc   vin    0   {rntc}
cntc   vin    0   10n
.ic v(vin)={vref*rntc/(rntc+10000)}

* ---------------------------------------------------------------- control pins
* the clock source stops in a low phase
vclkp  clk_p   0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
bclk   clk_s   0 v=v(clk_p)*(time < {t_clkstop})
* RST_N spans two clock cycles, so that the logic is cleared before its release
* The entry choice stays in the source lines: a .param derived from entry
* would be fixed before the run's own value of entry is read.
vrst   rst_s   0 pwl(0 0 200n 0 201n {vdd} {entry > 0.5 ? t_pd : 1} {vdd} {entry > 0.5 ? t_pd+1n : 1+1n} 0)
vpd    pd_s    0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0 {entry > 0.5 ? 1 : t_pd} 0 {entry > 0.5 ? 1+1n : t_pd+1n} {vdd})
vshift shift_s 0 {vdd}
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

.control
save i(vdda) i(viref) ready pd xch.top
tran 2n 14u

meas tran ia_pd avg i(vdda)  from=12u to=14u
meas tran ir_pd avg i(viref) from=12u to=14u
let ianalog_ua = -ia_pd * 1e6 + ir_pd * 1e6
echo "ianalog_ua = $&ianalog_ua"

* ready falls once the entry is complete; the clock stops at t_clkstop.
* Its last fall is taken, because READY can pulse before the logic's
* first clock edge clears it.
meas tran ready_low when v(ready)=0.9 fall=last
let ready_low_us = ready_low * 1e6
echo "ready_low_us = $&ready_low_us"

* top plate from PD to the end
meas tran top_min min v(xch.top) from=4.65u to=14u
meas tran top_max max v(xch.top) from=4.65u to=14u
echo "top_min_v = $&top_min"
echo "top_max_v = $&top_max"
.endc

.include $ROOT/build/stress/channel.ctl

.end
