* ============================================================================
* bootstrap.spice  gate boost for the bottom-plate input switches
* ============================================================================
* gboost = vin + VDDA x Cb/(Cb + Cg) while track is high, VSS otherwise.
* Cb (cap_mim_m3_1, 250 fF) is charged to VDDA while track is low. The inner
* gate node gi boosts fast, so that Cb loses no charge through the devices
* that change state with it, and gboost follows gi through a poly resistor.
* Each pull-down is a three-device stack whose top device follows the node
* it discharges (its gate on P, or on gboost itself), which keeps every
* drain-source below VDDA while the gate sits at vin + VDDA.
* Q is released as soon as track rises and grounded only after gboost has
* fallen below vin, so the vin switch never conducts into a grounded Q.

.subckt bootstrap VDDA VSS vin track gboost

* ---------------------------------------------------------------- track inverter and delay
xmi1n  trackb  track   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ minimum
xmi1p  trackb  track   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.65 l=0.25 ad=0.19 as=0.19 pd=1.9 ps=1.9  $ minimum
* slow copy of track: 200 kOhm into 50 fF, about 10 ns
xrd    track  trackd VSS sky130_fd_pr__res_high_po w=0.35 l=215
xcd    trackd VSS    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=1                                    $ 50 fF
* qgnd = nor(track, trackd): falls at once when track rises, rises late after it falls
xmq1p  qo      track   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.3 ps=2.3  $ nor2 stack
xmq2p  qgnd    trackd  qo   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.3 ps=2.3  $ nor2 stack
xmq1n  qgnd    track   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ nor2
xmq2n  qgnd    trackd  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ nor2

* ---------------------------------------------------------------- boost capacitor
xcb    p q sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1                                          $ 250 fF, 6x the boosted node with the resistor
xmqn   q     qgnd   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ Q to VSS while precharging
xmsq   vin   gi     q    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ Q to vin while tracking; only Cb's parasitic flows
xmpc   VDDA  gi     p    p    sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ precharge; holds P while gi charges, so Q is never light

* ---------------------------------------------------------------- gate connection
* xmhu keeps h at P while gi is below about a threshold, so that no second
* state holds gi half on with track low, and the kick still wins nine to
* one (doc/failures/bootstrap-half-on.md).
xmpg   gi    h      p    p    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ fast inner loop, so Cb keeps its charge
xmhu   h     gi     p    p    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4  $ H to P while gi is low, loses to the kick
xmhq1  h     k      q    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ kick: H to Q at track rise
* k follows track between VDDA and Q, so the kick device's gate sits on Q
* while H returns to the boosted P after tracking.
xmkp   k     trackb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ minimum
xmkn   k     trackb q    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ minimum
xmhq2  h     gi     q    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ holds H at Q, so P-to-H is VDDA

* ---------------------------------------------------------------- pull-down stack
xmgc2  gi    p      n2   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ gate on P: a follower, wide for a small Vgs at the fall
xmgc1  n2    VDDA   n1   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ cascode
xmgd   n1    trackb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4  $ current-limited so the stack shares the drop

* ---------------------------------------------------------------- output
* 1.7 MOhm of res_xhigh_po into about 15 fF of switch gates and wiring: at
* tt gboost passes 0.6 V 10 ns after track rises and 2.5 V after 54 ns
* (power-down bench). Every plate follows its gate, and the first tracking
* after wake-up, which moves plates from the kept code to vin, lifts the top
* plate slowly enough that a plate already at vin stays near it
* (doc/failures/first-tracking-pull.md). res_xhigh_po, not res_high_po,
* because a resistor this long in res_high_po loads gi with its own
* capacitance and cuts the boost.
xrg1   gi   gb1    VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrg2   gb1  gb2    VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrg3   gb2  gboost VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
xmoc2  gboost gboost o2  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ output pull-down: diode, as gboost lags P while rising
xmoc1  o2    VDDA   o1   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ cascode
xco1   o1    VSS    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1                                     $ 4.5 fF: trackb's fall kicked o1 0.19 V below VSS
xmod   o1    trackb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4  $ current-limited

.ends bootstrap
