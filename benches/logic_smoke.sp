ntcsar_ctrl smoke test in d_cosim with bridges and buffers
* ============================================================================
* logic_smoke.sp  conversion control co-simulated with its buffers
* ============================================================================

* ---------------------------------------------------------------- supply
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- system inputs
* 8 MHz clock with 1 ns edges, reset released at 200 ns after two clock cycles,
* pd at 300 ns
vclk   clk_src   0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vrst   rst_src   0 pwl(0 0 200n 0 201n {vdd})
vpd    pd_src    0 pwl(0 {vdd} 300n {vdd} 301n 0)
vshift shift_src 0 {vdd}

* The comparator answers high around the odd rising edges, counted from 0 s,
* and low around the even ones, changing at the falling edges. Bit 9 is taken
* at an odd edge, so every conversion decides 0101010101 (341).
vcmp   cmp_src   0 pulse(0 {vdd} 62n 1n 1n 124n 250n)

rclk   clk_src   clk_pin   1k
rrst   rst_src   rst_pin   1k
rpd    pd_src    pd_pin    1k
rshift shift_src shift_pin 1k
rcmp   cmp_src   cmp_pin   1k

xbclk   vdd 0 clk_pin   clk_in   ctrl_buf
xbrst   vdd 0 rst_pin   rst_in   ctrl_buf
xbpd    vdd 0 pd_pin    pd_in    ctrl_buf
xbshift vdd 0 shift_pin shift_in ctrl_buf
xbcmp   vdd 0 cmp_pin   cmp_in   ctrl_buf

aenter [clk_in rst_in pd_in shift_in cmp_in] [clk_d rst_d pd_d shift_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=50p fall_delay=50p

* ---------------------------------------------------------------- logic
actrl [clk_d rst_d pd_d shift_d cmp_d]
+     [drv_en_d track_d top_samp_d
+      dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+      shift_dn_d cmp_clk_d pd_a_d fast_d
+      data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+      shifted_d valid_d ready_d] ntcsar_ctrl
.model ntcsar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ntcsar_ctrl.vvp"] delay=300p

* ---------------------------------------------------------------- outputs to the analog
aleave [drv_en_d track_d top_samp_d
+       dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+       shift_dn_d cmp_clk_d pd_a_d fast_d]
+      [drv_en_l track_l top_samp_l
+       dac9_l dac8_l dac7_l dac6_l dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l
+       shift_dn_l cmp_clk_l pd_a_l fast_l] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbdrv   vdd 0 drv_en_l   drv_en   ctrl_buf
xbtrack vdd 0 track_l    track    ctrl_buf
xbtop   vdd 0 top_samp_l top_samp ctrl_buf
xbdac9  vdd 0 dac9_l     dac9     ctrl_buf
xbdac8  vdd 0 dac8_l     dac8     ctrl_buf
xbdac7  vdd 0 dac7_l     dac7     ctrl_buf
xbdac6  vdd 0 dac6_l     dac6     ctrl_buf
xbdac5  vdd 0 dac5_l     dac5     ctrl_buf
xbdac4  vdd 0 dac4_l     dac4     ctrl_buf
xbdac3  vdd 0 dac3_l     dac3     ctrl_buf
xbdac2  vdd 0 dac2_l     dac2     ctrl_buf
xbdac1  vdd 0 dac1_l     dac1     ctrl_buf
xbdac0  vdd 0 dac0_l     dac0     ctrl_buf
xbshdn  vdd 0 shift_dn_l shift_dn ctrl_buf
xbcmpck vdd 0 cmp_clk_l  cmp_clk  ctrl_buf
xbpda   vdd 0 pd_a_l     pd_a     ctrl_buf
xbfast  vdd 0 fast_l     fast     ctrl_buf

* gate and wire load of each analog input, an estimate until the blocks exist
cdrv   drv_en   0 10f
ctrack track    0 10f
ctop   top_samp 0 10f
cdac9  dac9     0 10f
cdac8  dac8     0 10f
cdac7  dac7     0 10f
cdac6  dac6     0 10f
cdac5  dac5     0 10f
cdac4  dac4     0 10f
cdac3  dac3     0 10f
cdac2  dac2     0 10f
cdac1  dac1     0 10f
cdac0  dac0     0 10f
cshdn  shift_dn 0 10f
ccmpck cmp_clk  0 10f
cpda   pd_a     0 10f
cfast  fast     0 10f

* ---------------------------------------------------------------- outputs to the system
* read at 0 and 1 V, so that the code is the weighted sum of the bits
aread [data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+      shifted_d valid_d ready_d]
+     [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+      shifted valid ready] to_reading
.model to_reading dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* ---------------------------------------------------------------- measures
* observers only: ov is above VDD/2 while drv_en and track both are
bov   ov   0 v=min(v(drv_en), v(track))
bcode code 0 v=512*v(data9)+256*v(data8)+128*v(data7)+64*v(data6)+32*v(data5)
+              +16*v(data4)+8*v(data3)+4*v(data2)+2*v(data1)+v(data0)

.meas tran first_valid_s  trig v(pd_pin) val={vdd/2} fall=1 targ v(valid) val=0.5 rise=1
.meas tran first_valid_us param='first_valid_s*1e6'
.meas tran period_s       trig v(valid) val=0.5 rise=1 targ v(valid) val=0.5 rise=2
.meas tran period_ns      param='period_s*1e9'
.meas tran period_late_s  trig v(valid) val=0.5 rise=2 targ v(valid) val=0.5 rise=3
.meas tran period_late_ns param='period_late_s*1e9'
.meas tran pd_a_asleep_v  find v(pd_a) at=250n

* data are read as valid falls, one cycle after they were put out
.meas tran code_first     find v(code)    when v(valid)=0.5 fall=1
.meas tran code_second    find v(code)    when v(valid)=0.5 fall=2
.meas tran shifted_first  find v(shifted) when v(valid)=0.5 fall=1
.meas tran shifted_second find v(shifted) when v(valid)=0.5 fall=2
.meas tran ready_late     find v(ready)   when v(valid)=0.5 fall=3

.control
save v(vdd) v(pd_pin) v(pd_a) v(valid) v(ov) v(code) v(shifted) v(ready)
tran 1n 8.5u

* longest overlap: count the rising crossings of ov, then time each pulse
let half      = v(vdd)[0] / 2
let above     = v(ov) gt half
let points    = length(above)
let last      = points - 1
let before    = above[0, last - 1]
let after     = above[1, last]
let pulses    = mean((after - before) gt 0) * last
let longest   = 0
let index     = 1
while index le pulses
  meas tran overlap_on  when v(ov)=$&half rise=$&index
  meas tran overlap_off when v(ov)=$&half fall=$&index
  if overlap_off - overlap_on gt longest
    let longest = overlap_off - overlap_on
  end
  let index = index + 1
end
let overlap_ns = longest * 1e9
print overlap_ns

* ngspice -b runs the deck once more after this block where it has measures
quit
.endc

.end
