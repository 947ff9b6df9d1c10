* ============================================================================
* latch.spice  StrongARM comparator latch with a ratioed output latch
* ============================================================================
* xinp falls when inp is above inn, which sets out. Both StrongARM outputs
* sit high during precharge, so neither pull-down conducts and the output
* latch holds. Near the trip point both sides fall together and both
* pull-downs can conduct for a moment, so out is read at the next rising edge
* of the system clock, 62.5 ns after clk rises.
* Offset of the latch alone: sigma 6.1 mV at tt (30 samples, inputs driven
* from 85 kOhm like the preamp outputs), 0.6 mV at the preamp input.
* Largest voltage between two terminals of a device over the channel bench
* (schematic, rntc 80910): 1.89 V at tt, 1.78 V at ss_cold, 2.07 V at ff_hot.

.subckt latch VDDA VSS clk inp inn out

* ---------------------------------------------------------------- clocked tail
xm0    tail  clk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ L = 0.5 um: an L = 0.15 um tail leaks 0.2 uA at ff_hot

* ---------------------------------------------------------------- input pair
* 1.35 um^2 a device, a third of the first 8/0.5 pair. Its gate charge is
* what the precharge pushes into the preamp outputs (failure note
* latch-kickback-stress), and a third of it keeps the latch offset under
* 8 mV sigma.
xm1    dinp  inp   tail VSS  sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98
xm2    dinn  inn   tail VSS  sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98

* The pair's drains and the StrongARM outputs carry 14 fF and 27 fF of MIM.
* Without them the charge of the precharge edges lifted the outputs 0.16 V
* and the drains 0.23 V above VDDA at tt (comparator bench).
xcdp   dinp  VSS   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcdn   dinn  VSS   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcxp   xinp  VSS   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcxn   xinn  VSS   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* ---------------------------------------------------------------- cross-coupled pairs
xm3    xinp  xinn  dinp VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 0.5 um^2: a quarter of the gate that bootstrapped the high side
xm4    xinn  xinp  dinn VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5    xinp  xinn  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.5 um^2, like xm3
xm6    xinn  xinp  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- precharge
xm7    xinp  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8    xinn  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9    dinp  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10   dinn  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- output buffers
* Minimum gates keep the Miller charge into bpi and bni small when xinp and
* xinn are precharged. The pfet is 0.25 um long because a 0.15 um pfet leaks
* 0.2 uA/um at ff_hot.
xm11   bpi   xinp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm12   bpi   xinp  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm13   bni   xinn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm14   bni   xinn  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- set and reset
* gmid tables at VGS = VDD: nfet L = 0.5 um 173 uA/um against pfet L = 0.5 um
* 23 uA/um at ss_cold, 215 against 68 uA/um at ff_hot, so each pull-down
* overrides the holding pfet by 3 times or more.
xm15   outb  bpi   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm16   out   bni   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- output latch
* No stacked devices: the internal nodes of the earlier NAND latch swung
* 0.3 V below VSS.
xm17   out   outb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm18   out   outb  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm19   outb  out   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm20   outb  out   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends latch
