* ============================================================================
* latch.spice  StrongARM comparator latch with NAND set-reset output
* ============================================================================
* xinp falls when inp is above inn, which sets out. Both StrongARM outputs
* sit high during precharge, which the set-reset latch reads as hold. When a
* low decision repeats a low one, out can pulse high for up to 6 ns (ss_cold,
* input near the trip point) while both sides fall together, so out is read
* at the next rising edge of the system clock, 62.5 ns after clk rises.
* Input-referred offset: sigma 4.3 mV at tt (30 samples, driven from 85 kOhm
* like the preamp outputs).

.subckt latch VDDA VSS clk inp inn out

* ---------------------------------------------------------------- clocked tail
xm0    tail  clk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ L = 0.5 um: an L = 0.15 um tail leaks 0.2 uA at ff_hot

* ---------------------------------------------------------------- input pair
xm1    dinp  inp   tail VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 4 um^2, 2.7 mV sigma for the pair
xm2    dinn  inn   tail VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---------------------------------------------------------------- cross-coupled pairs
xm3    xinp  xinn  dinp VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ half its Vth offset reaches the input
xm4    xinn  xinp  dinn VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5    xinp  xinn  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 4 % of its Vth offset reaches the input
xm6    xinn  xinp  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- precharge
xm7    xinp  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8    xinn  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9    dinp  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10   dinn  clk   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- output buffers
* The NAND gates load each side by a gate capacitance that depends on the
* stored state. Equal buffers, always in the same state at the clock edge,
* give both StrongARM outputs the same load.
xm11   bpi   xinp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12   bpi   xinp  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm13   bni   xinn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14   bni   xinn  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm15   setb  bpi   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm16   setb  bpi   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm17   rstb  bni   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm18   rstb  bni   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88

* ---------------------------------------------------------------- NAND set-reset latch
xm19   out   setb  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20   out   outb  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21   out   setb  sout VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm22   sout  outb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm23   outb  rstb  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24   outb  out   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm25   outb  rstb  srst VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm26   srst  out   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88

.ends latch
