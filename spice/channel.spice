* ============================================================================
* channel.spice  ntcsar top level: analog blocks and conversion control
* ============================================================================
* Included by the benches, never listed as a cell. The deck defines the model
* ntcsar_ctrl (d_cosim running build/rtl/ntcsar_ctrl.vvp), because only the
* deck knows the project root. Plain capacitors here are estimated wire
* loads of the routes between blocks; the DAC array's own wiring comes with
* its extraction.

.subckt channel VDDA VDDD VSS VREF VIN CLK RST_N PD SHIFT_EN
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
+ SHIFTED VALID READY

* ---------------------------------------------------------------- logic inputs
xbclk   VDDD VSS CLK      clk_in   ctrl_buf
xbrst   VDDD VSS RST_N    rst_in   ctrl_buf
xbpd    VDDD VSS PD       pd_in    ctrl_buf
xbshift VDDD VSS SHIFT_EN shift_in ctrl_buf
xbcmp   VDDD VSS cmp_out  cmp_in   ctrl_buf

aenter [clk_in rst_in pd_in shift_in cmp_in] [clk_d rst_d pd_d shift_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=50p fall_delay=50p

* ---------------------------------------------------------------- conversion control
actrl [clk_d rst_d pd_d shift_d cmp_d]
+     [drv_en_d track_d top_samp_d
+      dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+      shift_dn_d cmp_clk_d pd_a_d fast_d
+      data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+      shifted_d valid_d ready_d] ntcsar_ctrl

* ---------------------------------------------------------------- logic outputs
aleave [drv_en_d track_d top_samp_d
+       dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+       shift_dn_d cmp_clk_d pd_a_d fast_d]
+      [drv_en_l track_l top_samp_l
+       dac9_l dac8_l dac7_l dac6_l dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l
+       shift_dn_l cmp_clk_l pd_a_l fast_l] to_analog
aout   [data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+       shifted_d valid_d ready_d]
+      [DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
+       SHIFTED VALID READY] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbdrv   VDDA VSS drv_en_l   drv_en   ctrl_buf
xbtrack VDDA VSS track_l    track    ctrl_buf
xbtop   VDDA VSS top_samp_l top_samp ctrl_buf
xbdac9  VDDA VSS dac9_l     dac9     ctrl_buf
xbdac8  VDDA VSS dac8_l     dac8     ctrl_buf
xbdac7  VDDA VSS dac7_l     dac7     ctrl_buf
xbdac6  VDDA VSS dac6_l     dac6     ctrl_buf
xbdac5  VDDA VSS dac5_l     dac5     ctrl_buf
xbdac4  VDDA VSS dac4_l     dac4     ctrl_buf
xbdac3  VDDA VSS dac3_l     dac3     ctrl_buf
xbdac2  VDDA VSS dac2_l     dac2     ctrl_buf
xbdac1  VDDA VSS dac1_l     dac1     ctrl_buf
xbdac0  VDDA VSS dac0_l     dac0     ctrl_buf
xbshdn  VDDA VSS shift_dn_l shift_dn ctrl_buf
xbcmpck VDDA VSS cmp_clk_l  cmp_clk  ctrl_buf
xbpda   VDDA VSS pd_a_l     pd_a     ctrl_buf
xbfast  VDDA VSS fast_l     fast     ctrl_buf

* ---------------------------------------------------------------- bias and common mode
xbias   VDDA VSS pd_a nbias bias
xvcm    VDDA VSS pd_a fast vcm vboot vcm

* ---------------------------------------------------------------- sampler and DAC
xboot   VDDA VSS VIN track gboost bootstrap
xdrv    VDDA VSS VREF VIN gboost track drv_en
+       dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 shift_dn pd_a
+       bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd bots cdac_drivers
xarray  top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd bots cdac_array

* ---------------------------------------------------------------- comparator
xtopsw  VDDA VSS vcm vboot top hold top_samp topsw
xpre    VDDA VSS pd_a nbias top hold outp outn preamp
xlatch  VDDA VSS cmp_clk outp outn cmp_out latch

* ---------------------------------------------------------------- estimated wire loads
* top: from the array's edge to the top switch and preamplifier, as long as hold's route
cw_top    top    VSS 30f
cw_hold   hold   VSS 30f
cw_vcm    vcm    VSS 50f
cw_vboot  vboot  VSS 50f
cw_gboost gboost VSS 5f
cw_vin    VIN    VSS 100f

.ends channel
