===========================================================================
ntcsar: 10-bit ratiometric SAR thermistor channel with USER-SMILE self-test
===========================================================================

1. Description
==============

ntcsar is a hard macro on SKY130 that reads a battery thermistor divider. The
divider and the capacitor DAC share one reference, VREF, so the 10-bit code is
the divider ratio and no absolute reference is needed. The channel converts at
500 kS/s from an 8 MHz clock, 16 cycles a conversion, and gives its first
valid code 3.5 us after power-down is released.

A shift capacitor of 61 units sits beside the binary DAC of 1023 units. With
SHIFT_EN high, every second conversion drops it with the MSB trial, so the
code reads V + alpha, with alpha close to 61 LSB, and SHIFTED flags the code.
From such pairs on any slowly drifting input, the USER-SMILE estimator
(ultrafast stimulus error removal and segmented model identification of
linearity errors) recovers the full INL in the field, without a precise
stimulus.

Every analog block is a transistor circuit on the kit's devices: a
beta-multiplier bias with start-up, a vcm divider with a fast mode for
wake-up, a bootstrapped bottom-plate sampler, the plate drivers, the MIM
array, boosted top and hold switches, a cascoded resistor-loaded
preamplifier and a StrongARM latch. The conversion control is synthesisable
SystemVerilog and goes through the kit's stock OpenROAD flow on sky130hd.
The DAC array is drawn in common centroid (figure 4) and simulated from its
extraction in every channel and shift run.

2. Ports
========

The following table gives the ports.

============ ========= ==============================================================
Port         Direction Function
============ ========= ==============================================================
VDDA         supply    analog supply, 1.62 to 1.98 V
VDDD         supply    logic supply, 1.62 to 1.98 V
VSS          supply    ground
VREF         input     reference of the DAC and of the thermistor divider
VIN          input     divider node, with 10 nF to VSS at the divider
CLK          input     8 MHz; must run until READY falls after PD or RST_N
RST_N        input     reset into power-down; held low for 16 CLK cycles with CLK running
PD           input     power-down request, entered in order at the end of a conversion
SHIFT_EN     input     alternate plain and shifted conversions
DATA[9:0]    output    code, updated with VALID
SHIFTED      output    DATA is a shifted conversion
VALID        output    one-cycle pulse with each code
READY        output    high from the first code after wake-up until power-down is complete
============ ========= ==============================================================

3. Operation
============

3.1 Conversion
--------------

The input is tracked on the bottom plates for four cycles while the top plate
is held at vcm, and the sampling instant is the opening of the top switch.
The ten trials take one cycle each, and the code leaves with VALID at the
start of the next conversion, which pre-loads the DAC with the code just
found (less 61 after a shifted conversion). The plates then start tracking
near the input, so each sample draws only a residue from the 10 nF divider
node. The following table gives one conversion.

===== =========================================== ==================================
Cycle Rising edge                                 Falling edge
===== =========================================== ==================================
0     code out with VALID, DAC pre-loaded          drivers off, top switch closed
1     input switches on (tracking)
5     top switch opens (sampling instant)          input switches off
6     drivers on, MSB trial, shift plate dropped   latch decides b9
7-15  previous bit stored, next trial set          latch decides b8 to b0
===== =========================================== ==================================

3.2 Wake-up and power-down
--------------------------

After PD is released, two flops synchronise it. The bias, vcm and comparator
then start, the DAC is pre-loaded with the code kept through power-down
(mid-scale after reset), and the first tracking lasts ten cycles with vcm's
fast divider on, because the plates move from the kept code to VIN and the
closed top switch passes that charge into vcm. The first code comes 28
cycles (3.50 us) after release. Figure 2 shows vcm and the first codes.

PD is taken at the end of a conversion. The top and hold switches close while
vcm is still up, the plates go to VSS one a cycle, MSB first, then the shift
plate, and then the analog is powered down and READY falls. The system may
stop CLK once READY is low.

3.3 Reset
---------

RST_N turns the input switches off at once and clears DATA, SHIFTED and
VALID. A conversion in progress then takes the ordered entry of section 3.2,
after which the logic is cleared and the next wake-up pre-loads mid-scale.
This takes at most 16 cycles, so RST_N must be held low for 16 cycles with
CLK running.

Flops that power up at random may hold a conversion or an entry. A
conversion is left as above, and an entry whose levels do not match its count
(plates above the count still up, the top switch open, the drivers off or
the analog down) starts again from its first count, so it also ends within
the 16 cycles.

3.4 Power-on
------------

VDDA, VDDD and VREF may ramp together from 0 V with RST_N low and CLK
running, and RST_N is then held low for 16 cycles once the supplies are in
range. The plate drivers' PMOS have their sources on VREF and their n-wells on
VDDA, so VREF must not rise above VDDA while the supplies ramp. The logic's
flops come up at random and are cleared by the reset of section 3.3.

The power-on testbench ramps the supplies in 2 us, holds RST_N for 16
cycles, releases PD and runs to the first code, with the divider still far
from its ratio. Every other testbench starts from 0 V as well, ramps the
supplies in 0.5 us with RST_N low and releases RST_N 200 ns after the ramp,
with the reference and the divider held at their settled levels by the
bench. The co-simulated logic starts from unknown flops, which it clears at
its first falling clock edge.

3.5 Self-test
-------------

With SHIFT_EN high the channel alternates plain and shifted conversions, and
the system keeps each code with its SHIFTED flag and its conversion count.
The estimator fits 16 + 8 + 8 segment values (the top four, the middle three
and the bottom three bits of the code) and alpha by least squares, with the
INL pinned to zero at both ends, and rebuilds the INL at every code. It
writes one equation for every conversion, with the input as a cubic B-spline
in time whose knots lie 64 codes of the input's own travel apart, so any
input that is smooth over 64 codes serves as the stimulus, however slowly it
drifts. A shifted code is valid below x = 1023 - 61 = 962 LSB (94 percent of
full scale), and conversions with a clipped code are dropped. A record whose
residual shows an input that jumps faster than the spline can follow is
refused. A shift applied after sampling cannot see the sampler's own error,
so the sampler INL is given on its own line in section 4.

The segment trim corrects the output codes by the segment values that the
record resolves. A value is applied only where it exceeds 3.91 times its
noise sigma from the fit (a family-wise rate of 0.25 % over the 27 free
values) plus the error that alpha's variation can leave in that segment,
which is the measured peak to peak of alpha times the number of MSB
segments to the nearer end of the range. A converter whose INL is below what
the record resolves is left untrimmed.

4. Characteristics
==================

The figures below come from the clean-clone CI run of commit ed59b54
(`bash .ci/run`, `signoff run` on the three configurations) at the corners
tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistors and capacitors)
and ff_hot (ff, 125 C, 1.98 V, low resistors and capacitors), with VREF
equal to VDDA. The DAC array, the preamplifier and the latch are simulated
from their extraction, every other block from its schematic. The source says
whether a figure comes from those transistor runs, from a block's schematic
alone, from the extracted array alone, from the Python model fed by block
runs at the corner, or from the logic. The input levels are 5, 27, 50, 73
and 89 percent of full scale.

The following table gives the analog figures.

============================================== ======= ======= ======= ======== ======= ==========================
Figure                                         Min     Typ     Max     Limit    Unit    Source
============================================== ======= ======= ======= ======== ======= ==========================
Conversion error, plain and shifted codes      0.00    0.50    0.86    2.5      LSB     transistors, extracted
Wake-up, release to a settled code             3.50    3.50    3.50    5        us      transistors, extracted
First conversion's error, unquantised          0.004   0.119   0.251   0.5      LSB     transistors, extracted
First conversion after a far-end wake-up       0.007   0.210   0.346   0.5      LSB     transistors, extracted
vcm at the first sample, from its later value  -0.99           0.98             mV      transistors, extracted
Active current, VDDA and VREF, 500 kS/s                24.2            120      uA      transistors, extracted
Power-down current, VDDA and VREF                              0.046   3        uA      transistors, extracted
Bias start-up to 2 percent                     0.149   0.166   0.189   1        us      schematic
Bias loop gain, loop broken                    0.432   0.445   0.450   0.8              schematic
Comparator decision, 0.5 LSB overdrive                         4.27    40       ns      extracted comparator (ss_cold)
Comparator offset, mean -3 sigma / +3 sigma    -4.77           4.19    +-7.03   mV      extracted comparator, 30 samples
Top or hold switch off current                                 0.090   0.5      nA      schematic (ff_hot)
Alpha, mean over the levels                    60.956  60.984  61.004           LSB     transistors, extracted
Alpha variation, 5 to 89 percent               0.0050  0.0076  0.0084  0.05     LSB     transistors, extracted
Alpha, model against transistors               0.011   0.019   0.031   0.25     LSB     model and transistors
Comparator decision noise (.noise estimate)    0.072   0.080   0.094            LSB rms model's block run
Sampler INL, not seen by the self-test         0.013   0.013   0.028            LSB     model's block run
DNL, 10 mismatch samples at tt                 0.16            0.27    0.5      LSB     model
SNDR, 10 mismatch samples at tt                60.77           61.67   58 min   dB      model
USER-SMILE INL error, 4 hits a code            0.146   0.178   0.250   0.3      LSB     model, conversion form
USER-SMILE INL error, alternating record       0.128   0.213   0.225   0.3      LSB     model, conversion form
USER-SMILE INL error, 32 hits a code           0.177   0.177   0.272   0.3      LSB     model, conversion form
USER-SMILE INL error, 4 hits, pair form        0.229   0.373   0.373            LSB     model, printed only
Trim: share of converters made worse                   0.02            0.05             model, 100 seeds
Trim: share with a missing bot8 unit halved            0.98            0.9 min          model, 100 seeds
============================================== ======= ======= ======= ======== ======= ==========================

For each figure measured at several corners, Typ is the value at tt, and Min
and Max span the corners and levels. The first conversion's error is its
unquantised input, the last trial code less the top plate's residue against
hold, against that of a later plain conversion at the same input; one level
(63 percent) lies within 0.25 LSB of a code edge. The comparator noise is an
estimate: the preamplifier's output noise from .noise, integrated over the
band and referred to its input, since ngspice has no periodic noise
analysis. The USER-SMILE rows use the specification's stimulus, two ramps
bowed by 27x^2(x-1) LSB, or the channel's own alternating record on one such
ramp, with 0.3 LSB rms added noise and alpha stepping by 0.05 LSB at
mid-scale, the worse of a step and a linear shape. Over 500 seeds of the
model the conversion form's median error is 0.200 LSB at four hits a code in
the worse shape, with 6.2 percent of records above 0.3 LSB
(doc/usersmile-distribution.md). The trim rows run 100 model converters at
tt with alpha stepping by the variation measured on transistors; with alpha
stepping by its 0.05 LSB bound instead, the gate holds back most corrections
and 5 percent of converters with a missing bot8 unit are halved. On the
schematic comparator (clean-clone CI run of commit 6c08e51) the decision
took 2.99 ns and the offset spanned -3.50 to 3.24 mV.

The following table gives the figures of the logic, from the Icarus benches
and from the flow bench, which runs the stock flow on sky130hd and times it
with a 5 percent derate.

============================================= ========= ======= ===============================
Figure                                        Value     Limit   Source
============================================= ========= ======= ===============================
Logic testbench, failed checks                0         0       RTL in Icarus
Reset test, unknown outputs                   0         0       RTL in Icarus
Reset test, random draws failed of 32         0         0       RTL in Icarus
Routing and DRC violations                    0         0       routed logic
Setup slack, slow (ss, 100 C, 1.60 V)         2.17 ns   0       routed logic, OpenRCX
Hold slack, slow                              0.37 ns   0       routed logic, OpenRCX
Setup slack, fast (ff, -40 C, 1.95 V)         3.87 ns   0       routed logic, OpenRCX
Hold slack, fast                              0.16 ns   0       routed logic, OpenRCX
Leakage, typical library                      2.16 nW           routed logic
Power at 8 MHz, default activity              41.2 uW           routed logic
Power at 8 MHz, simulated activity            51.1 uW           routed logic, final netlist
============================================= ========= ======= ===============================

Both powers are OpenSTA's at the typical library with the extracted
parasitics. The default figure propagates OpenSTA's default activity from the
inputs. The simulated figure takes the switching of every cell pin (1795 of
1795) from a VCD of the logic testbench's twelve alternating conversions at
300, 700, 100 and 900 LSB, six plain and six shifted, run in Icarus on the
final netlist with the kit's cell models at zero delay. The default figure is
no bound on the simulated one, and it moves with the netlist: the same flow
bench on the logic before the entry restart of section 3.3 read 84.6 uW at
the default activity and 53.7 uW at the simulated one.

Four rows of the project's own are missed at ff_hot and met at tt and
ss_cold. Every device should stay within 1.98 V across any two of its gate,
source and drain. The worst device reaches 1.96 V at tt and 1.89 V at
ss_cold while converting, 1.96 and 1.83 V during a power-down entry, 1.95
and 1.83 V during a reset entry, and 1.94 and 1.89 V from a 2 us supply
ramp with RST_N low to the first code. At ff_hot VDDA itself is 1.98 V, so
any node that overshoots a rail passes the limit: 2.17 to 2.20 V, every
peak in operation (doc/attempts/device_stress.md). Every testbench starts
from 0 V as section 3.4 describes. The top plate stays above -0.02 V through
the power-on.

5. Figure of merit
==================

The Walden figure of merit is P / (2^ENOB fs). With the analog current of
24.2 uA at 1.8 V (43.6 uW), the logic's 51.1 uW at the simulated activity of
section 4, fs = 500 kS/s and the model's lowest SNDR of 60.77 dB over ten
mismatch samples (ENOB 9.80), it is 94.7 uW / (893 x 500 kS/s) = 212 fJ a
conversion step. The logic is just over half of the total.

6. Curves
=========

Figure 1 gives the largest code error of the channel bench at each level and
corner.

.. image:: conversion_error.png

Figure 2 gives vcm and the codes after the supply ramp of 0.5 us and PD's
release at 0.75 us, at tt and 50 percent.

.. image:: wakeup.png

Figure 3 gives the INL that the conversion form of USER-SMILE recovers from
four and from 32 hits a code against the dense-ramp histogram of the same
model converter, at tt with the kit's unit mismatch at seed 1. The step of alpha at mid-scale is
the tilt between the two halves.

.. image:: usersmile_inl.png

Figure 4 gives the drawn DAC array: 31 x 35 units of 1.5 x 1.5 um in a ring
of dummies, 14106 um^2.

.. image:: cdac_array.png

Figures 5 and 6 give the drawn preamplifier (3728 um^2: the tail units at
the bottom, the ABBA BAAB input pair and the cascodes above them, the
interleaved loads, and on top the pair-drain MIMs outside the two half
band-limit MIMs) and the drawn latch (541 um^2, mirrored about its clocked
tail, with the output latch above the core and mirrored about the same
axis).

.. image:: preamp.png

.. image:: latch.png

Figures 1 to 3 are drawn by doc/plots.py from the run of section 4 (`make
datasheet-plots RUN=...`); figures 4 to 6 by layout/render.py.
