=====================================
ntcsar design review: findings and runs
=====================================

1. Plan review
==============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below was given a fix in the plan and
a test or run that covers it. The column "Status" says what this revision runs
and what it found; figures are from the schematic runs named, at the corner
given.

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - Track low and the MSB trial on one edge: the boosted switches and the
       rail drivers overlap and pull the 10 nF divider by 1.2 to 1.65 LSB a ns.
     - Serious
     - Break-before-make by clock phase: drv_en and track change on different
       edges, drv_en low at cycle 0 falling, track high at cycle 1 rising.
     - Row break_before_make (bench logic_smoke, drv_en and track at the
       analog side through the transistor buffers): 0 ns at every corner.
       error_lsb keeps one sign between 27 and 89 percent is not yet printed;
       the VIN pin charge around each edge is not yet measured.
   * - D2
     - The alpha measurement read the DAC's INL and dropped alpha after the
       pre-load.
     - Serious
     - Plain and shifted conversions run their real trial sequences, the DAC
       is then set to the same code C in both, top is read against hold
       before any pre-load, and the step of all 1024 sampling plates in the
       same run normalises it.
     - benches/shift.py builds exactly that sequence; tests/test_shift.py
       checks the arithmetic, the read codes and the shift plate at each read.
       The row alpha_variation reads 0.023 to 0.032 LSB on the schematic DAC.
       reltol 1e-4 against 1e-5 was run once at ss_cold on three levels, on
       an earlier version of the bench: the reads agreed within 20 uV
       (0.014 LSB). The 0.5 fF b9 coupling run and the 62-unit run are not
       run yet.
   * - D3
     - Headroom at ss, -40 C, 1.62 V computed with thresholds 0.1 V too low.
     - Serious
     - Standard-Vt long-channel top and hold switches with boosted gates; LVT
       pair of 40 um^2 in weak inversion; vcm at 0.52 VDDA.
     - Bench comparator prints tail_margin_v: 0.19 V at ss_cold. The top
       switch's gate sits about 0.9 VDDA above vcm; its Vgs - Vth at the
       sampling edge is not yet printed by the channel bench.
   * - D4
     - An LVT top switch leaks alpha away at ff, 125 C.
     - Serious
     - Standard-Vt, L = 1 um top and hold switches.
     - Row topsw_leakage (bench topsw_leak, top at VCM +- 0.8 V, ff_hot):
       0.09 nA. The shift bench at ff_hot reads alpha_pp 0.023 LSB.
   * - D5
     - The offset budget did not close with a 15 um^2 pair.
     - Serious
     - 40 um^2 pair, latch sigma under 8 mV, preamp gain 8 or more.
     - Row offset (bench offset, 30 samples): -4.88 to 4.12 mV. The latch
       alone gave a sigma of 4.3 mV on 30 samples of a development bench. The
       300-sample run is not run yet.
   * - D6
     - USER-SMILE at four hits a code cannot meet 0.3 LSB.
     - Serious
     - 32 hits a code for the binding row, four in the estimator's own tests.
     - Not built yet (signoff/pending: estimator, usersmile_inl). The second
       review (R2-5 below) changes the row back to four hits.
   * - D7
     - The sampler draws charge that the pre-load does not return; conversion
       error had no budget.
     - Serious
     - Input switches for a 30 ns time constant, a small gate node, pre-load
       at wake-up with the kept code, error_lsb budgeted.
     - Channel bench at five levels prints error_lsb and wake_us. The mean
       VIN pin current and the VIN deficit at each sampling edge are not yet
       printed.
   * - D8
     - PD or reset in mid-conversion drives the floating top plate below VSS.
     - Moderate
     - Ordered entry: finish the conversion, pre-load, close top and hold,
       clear the plates MSB first, then pd_a.
     - Bench powerdown asserts PD in cycle 7 of a shifted conversion at 89
       percent and at full scale. Row powerdown_top_min is met (the top plate
       stays at or above 0 V). Row powerdown_stress is missed by the
       preamplifier's input pair (latch kickback, listed). Reset is not
       ordered (signoff/pending: reset_entry).
   * - D9
     - The bootstrap overstresses input switches whose plates start at a rail.
     - Moderate
     - gboost rises over 10 ns or more; cascoded pull-downs.
     - Row device_stress on the channel bench (every device, every corner).
       The bootstrap's own devices are now below the worst pair, which is
       the preamplifier's input pair (2.55 V at ff_hot, latch kickback,
       listed in signoff/pending).
   * - D10
     - The fault meant to move a model figure moved none.
     - Moderate
     - Plant the shift capacitor as 64 units, aimed at usersmile_inl.
     - Not built yet (signoff/pending: fault_shift64); spice/cdac_array.py
       takes --shift for it.
   * - D11
     - CI time was undercounted.
     - Moderate
     - One shift command a corner; faults aimed at short rows.
     - CPU minutes of each bench in the README.
   * - D12
     - A shift added after sampling cannot see the sampler's nonlinearity.
     - Moderate
     - The estimator's tests plant driver nonlinearity and report a sampler
       bow apart.
     - Not built yet (signoff/pending: estimator).
   * - D13
     - error_lsb written with the wrong unit.
     - Moderate
     - x = 1024 rntc/(rntc + 10k), plus 61 for shifted codes.
     - tests/test_channel_post.py: ideal codes within 0.5 LSB, a code off by
       2 in both orders, shifted and plain swapped, a half-scale code.

2. Second review
================

A second reading of the plan and the specification gave five more cases.
Nothing was simulated for them at the time. The following table gives each
case, what was done and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R2-1
     - PD in the MSB trial of a shifted conversion at 89 percent closes the
       boosted top switch with 2.8 V of Vgs, and sending the plates to VSS
       late in a conversion pushes the top plate to -0.6 V.
     - Serious
     - The conversion is finished and pre-loaded before the top switch
       closes; fast is raised; the plates are cleared one bit a cycle, MSB
       first, with the top switch closed.
     - Bench powerdown (PD in cycle 7, 89 percent and full scale, every
       corner): powerdown_top_min met, powerdown_stress missed by the
       preamplifier's input pair, as in D8.
   * - R2-2
     - A shifted code below 61 pre-loads a wrapped code (1020) and lifts the
       top plate to 2.8 V.
     - Serious
     - The pre-load is clamped at 0.
     - tests/rtl/ntcsar_ctrl_tb.sv checks a shifted code of 40. The logic
       bench with shifted codes 0 to 61 and a V = 0 channel case are not
       built yet (signoff/pending: logic_bench).
   * - R2-3
     - The alpha agreement row compares the measured alpha with itself.
     - Serious
     - The model's alpha will come from the intended unit counts and
       separately simulated block parameters; the shift bench's alpha is
       only the transistor side.
     - Not built yet; the rule is in the pending row alpha_agreement.
   * - R2-4
     - Power-down never completes if the clock stops with PD.
     - Moderate
     - CLK must run until READY falls; READY falls when the entry is done.
     - Bench powerdown stops the clock 1 us after READY falls and reads the
       current after that: 0.042 uA at ff_hot.
   * - R2-5
     - The USER-SMILE row runs eight times the specified record.
     - Moderate
     - The row runs at four hits a code against 0.3 LSB; the 32-hit result
       is printed beside it.
     - Not built yet; the rule is in the pending row usersmile_inl.
