=======================================
ntcsar design review: findings and runs
=======================================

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
     - benches/shift.py builds that sequence; its normalisation was
       replaced after R1 (section 3). tests/test_shift.py checks the
       arithmetic, the read codes and the shift plate at each read. The
       62-unit run and the convergence check (reltol 1e-5 against 1e-6) are
       in make alpha-known. With 0.5 fF added from bot9 to top in a copy of
       the schematic array (0.09 LSB of DAC error at mid-scale), the bench
       read 60.991 to 60.994 LSB at tt and the model 60.994 LSB, where the
       ratio of capacitances gives 61 less 0.0055 LSB; the DAC's error does
       not enter alpha (signoff sim shift --schematic at tt, with -D array
       naming a folder that holds a copy of spice/cdac_array.spice with the
       capacitor added, commit 4c6fcda; alpha_agreement 0.004 LSB).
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
       0.09 nA. The shift bench at ff_hot reads alpha_pp 0.013 LSB
       (clean-clone CI run of commit f3f598a).
   * - D5
     - The offset budget did not close with a 15 um^2 pair.
     - Serious
     - 40 um^2 pair, latch sigma under 8 mV, preamp gain 8 or more.
     - Row offset (bench offset, 30 samples): -5.30 to 4.89 mV with the
       comparator of section 3. make offset300 (300 samples at tt): mean
       -0.11 mV, sigma 1.47 mV, -4.52 to 4.31 mV (doc/offset300.md).
   * - D6
     - USER-SMILE at four hits a code cannot meet 0.3 LSB.
     - Serious
     - 32 hits a code for the binding row, four in the estimator's own tests.
     - The second review (R2-5 below) changes the row back to four hits.
       Row usersmile_inl (shift bench, model converter from its own block
       runs): 0.350, 0.305 and 0.326 LSB at tt, ss_cold and ff_hot at four
       hits, and row usersmile_32 at 32 hits: 0.240, 0.239 and 0.228 LSB
       (clean-clone CI run of commit f3f598a), missed then with three
       attempts. The fourth attempt, the conversion form of the estimator
       (R12 below), reads 0.208, 0.137 and 0.240 LSB at four hits and
       0.183, 0.194 and 0.180 LSB at 32 (clean-clone CI run of commit
       6c08e51, model): met, and off the pending list
       (doc/attempts/usersmile_inl.md). make usersmile-distribution
       records 500 seeds for each form, record and shape
       (doc/usersmile-distribution.md).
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
       stays at or above 0 V). Row powerdown_stress is met at tt (1.97 V)
       and ss_cold (1.82 V) and missed at ff_hot (2.31 V), by nodes that
       overshoot a 1.98 V rail (R3). Reset in mid-conversion takes the same entry. The logic
       bench checks its order from every cycle (row logic_bench), and the
       powerdown bench runs it on transistors with RST_N in cycle 7 (entry =
       1): row reset_entry_top_min met at every corner (top plate at or
       above 0 V), row reset_entry_stress met at tt (1.97 V) and ss_cold
       (1.82 V) and missed at ff_hot (2.26 V) by the same devices as
       device_stress (clean-clone CI run of commit f3f598a).
   * - D9
     - The bootstrap overstresses input switches whose plates start at a rail.
     - Moderate
     - gboost rises over 10 ns or more (now 54 ns to 2.5 V at tt);
       cascoded pull-downs.
     - Row device_stress on the channel bench (every device, every corner).
       With the comparator of section 3 the worst device was the MSB plate's
       pull-down, kicked above VREF at the start of tracking; a PMOS beside
       each input switch and a capacitor on the drivers' stack node followed
       (doc/failures/driver-track-kick.md), then the repairs of attempt 6
       (switch gates, stack nodes, keepers, buffer loads, a slower first
       tracking). The row is met at tt (1.97 V) and ss_cold (1.92 V) and
       missed at ff_hot (2.26 V), clean-clone CI run of commit f3f598a.
       Listed in signoff/pending with six attempts
       (doc/attempts/device_stress.md).
   * - D10
     - The fault meant to move a model figure moved none.
     - Moderate
     - Plant the shift capacitor as 64 units, aimed at usersmile_inl.
     - Fault shift_64_units (tests/faults/shift_64_units.patch) wires three
       dummy-ring units to the shift plate's track, so the extraction holds
       64 shift units. usersmile_inl misses without it, so the faults check
       cannot use that row, and at 32 hits the model's error moves only
       from 0.25 to 0.28 LSB at tt. The fault is aimed at row model_alpha
       (60.5 to 61.5 LSB), the model's alpha from the extracted array. At
       four hits the estimator's error rises from 0.31 to 0.59 LSB (model at
       tt, seed 1), and its own test with 64 units reads 0.64 to 0.91 LSB
       (tests/test_model_selftest.py).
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
     - tests/test_model_selftest.py plants both. The shift bench prints the
       model's sampler INL, which the self-test cannot see: 0.31, 0.54 and
       0.21 LSB at tt, ss_cold and ff_hot (clean-clone CI run of commit
       f3f598a); the datasheet gives it as its own line.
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
       corner): powerdown_top_min met, powerdown_stress met at tt and
       ss_cold and missed at ff_hot, as in D8.
   * - R2-2
     - A shifted code below 61 pre-loads a wrapped code (1020) and lifts the
       top plate to 2.8 V.
     - Serious
     - The pre-load is clamped at 0.
     - Row logic_bench (tests/rtl/ntcsar_ctrl_tb.sv): the pre-load after
       shifted codes 0 to 61 and above is checked, 0 failed checks. A V = 0
       channel case on transistors is not run.
   * - R2-3
     - The alpha agreement row compares the measured alpha with itself.
     - Serious
     - The model's alpha will come from the intended unit counts and
       separately simulated block parameters; the shift bench's alpha is
       only the transistor side.
     - The model's alpha is the shift group's capacitance over the mean bit
       unit from an AC run of the array netlist, plus a top-switch leakage
       term from its own DC run (benches/model_params.py); it never reads
       the level runs. Row alpha_agreement: 0.010, 0.015 and 0.009 LSB at
       tt, ss_cold and ff_hot (clean-clone CI run of commit f3f598a).
       tests/test_shift.py shows that a transistor alpha 2 LSB off fails
       the row.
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
     - Row usersmile_inl at four hits, usersmile_error_32_lsb printed
       beside it (see D6).

3. Review of the first landing and the revised plan
===================================================

The first landing was read as netlists and waveforms, and the revised plan
was read against it. The following table gives each finding, the fix and the
run that covers it. Figures are from the runs named; "extracted" means the
channel or bench simulated the drawn DAC array's extraction, with every other
block on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The shift bench read alpha as 58.6 to 58.9 LSB while the shifted
       codes sat 61 above the plain ones: it normalised by the step of all
       1024 plates, which lifts the top plate 0.8 V, where its load differs.
     - Serious
     - Both conversions are read at the code R = C + 61, and the plain state
       then steps from R to C. That step covers the same span of the top
       plate in the same direction as the shift, so the load drops out. Its
       weight comes from an AC run of the array netlist at the corner (61
       units exactly on the schematic).
     - make alpha-known reads the schematic array as 61.00 +- 0.05 LSB at
       every level and corner, and a 62-unit copy as 62.00 +- 0.05
       (doc/alpha-known-answer.md). reltol 1e-5 against 1e-6 agree within
       0.005 LSB. The channel's shifted codes sit 61 codes above the plain
       ones.
   * - R2
     - vcm was 0.11 V low and rising 0.3 mV/ns at the first sampling instant
       at ss_cold, which put the first code 2.3 LSB off.
     - Serious
     - The fast vcm divider has twice its conductance and the first tracking
       after wake-up lasts ten cycles, with fast high until the sampling
       instant. The first code comes 3.50 us after release.
     - Row first_code (channel bench, first code's error beyond the later
       codes', at most 0.5 LSB): 0 at every corner and level. The bench
       prints vcm_first_mv and vcm_slope_mv_us; vcm moves by 3.2 mV/us or
       less just before the first sample (was 810 mV/us at ss_cold) in the
       run of commit 8e6a62c. After the stress repairs
       (doc/attempts/device_stress.md, attempt 6) vcm at the first sample
       is 15 to 19 mV from its value at the end of the record in the
       channel runs, and 31 to 42 mV in the far-end runs, against the
       architecture's 2 mV, and moves by up to 5.2 and 8.2 mV/us there
       (clean-clone CI run of commit f3f598a). Most of the distance is the
       end value: in operation vcm now sits about 15 mV lower at tt (0.905
       against 0.920 V at 6 us), because the switch gates' added load (the
       50 fF MIM on gh and the resistors' own capacitance) is recharged
       from vcm through the boost capacitor at each conversion, about 0.1
       uA from the divider's 150 kOhm. Row first_code and row
       wake_far_first are still 0 at every corner and level. Row wakeup at 5, 50 and 89
       percent: 3.50 us at every corner.
   * - R3
     - The latch's precharge kicks the preamplifier outputs up to 3.08 V at
       ff_hot, which puts 2.55 V across the input pair.
     - Serious
     - A standard-Vt cascode on each preamplifier pair drain isolates the
       pair from the outputs, and the latch's input pair is three times
       smaller (doc/failures/latch-kickback-stress.md).
     - The comparator's own devices stay within 1.98 V at tt and ss_cold
       (1.89 and 1.78 V) and reach 2.07 V at ff_hot; decision 3.27 ns at
       ss_cold, offset -5.30 to 4.89 mV (30 samples) and -4.52 to 4.31 mV
       (300 samples, doc/offset300.md). With the preamplifier's band limit
       added later, the decision takes 3.00 ns at ss_cold and the offset
       is -4.48 to 4.69 mV (clean-clone CI run of commit f3f598a). Rows
       device_stress and powerdown_stress are met at tt and ss_cold and
       missed at ff_hot, where any node that overshoots a 1.98 V rail
       passes the limit (signoff/pending, doc/attempts/device_stress.md).
   * - R4
     - The bias loop's stability was only a comment.
     - Moderate
     - Bench bias_loop breaks the loop at nbias in a copy of the bias
       netlist and prints the loop gain from an AC run.
     - Row bias_loop_gain, at most 0.8 at every corner: 0.432 at ss_cold,
       0.445 at tt, 0.450 at ff_hot (signoff sim, commit c5e7989).
   * - R5
     - The self-test range ends at 94 percent of full scale, where the
       shifted code clips at 1023.
     - Moderate
     - The estimator drops pairs with a clipped code, and the datasheet
       gives the input range of valid pairs.
     - tests/test_model_usersmile.py drops pairs with a code of 0 or 1023;
       the datasheet's self-test section gives x below 1023 - 61.
   * - R6
     - alpha_agreement could compare the bench with itself, and a bench with
       a 3.7 % bias read a 62-unit array inside 1.00 +- 0.05 LSB higher.
     - Serious
     - The known answer is exact on the schematic array: the bench must read
       61.00 +- 0.05 LSB, and 62.00 +- 0.05 with 62 units.
     - The known-answer runs of R1 at all five levels and three corners
       (make alpha-known, recorded).
   * - R7
     - A 64-unit normalising step moves the top plate the other way from the
       shift at four of five levels.
     - Serious
     - The normalising step runs in the shift's direction over its span (R1).
     - tests/test_shift.py checks that the plain and shifted reads sit at R
       and the step read at R - 61 with the shift plate up. The known-answer
       runs of R6 cover all five levels.
   * - R8
     - Six more cycles could not settle vcm at the first landing's fast-mode
       conductance, and the worst pull, a kept code at the far end, was
       never run.
     - Serious
     - Twice the fast-mode conductance (R2), and bench wake_far: a channel
       that converted 911 sleeps and wakes at 5 percent, and the reverse.
     - Rows wake_far_time and wake_far_first (bench wake_far, far = 5 and
       89, every corner): 3.50 us and 0 LSB. At 89 percent after a sleep at
       5 percent the codes read one lower (0.86 LSB), from the first
       tracking's pull on the 10 nF node, within the wake-up row's 2 LSB.
   * - R9
     - A bound of VDDA + 0.1 V on the preamplifier outputs ruled out two of
       the three comparator fixes.
     - Serious
     - The bound is device stress, 1.98 V across any two terminals, as the
       rows device_stress and powerdown_stress hold it.
     - As R3.
   * - R10
     - LVS merges parallel units and accepts 1 %, so an MSB unit on bot8
       would pass it.
     - Serious
     - Row array_weights in signoff/cdac.toml holds every group's extracted
       C(group to top) within 0.25 unit of its count; fault
       layout_msb_to_bot8 plants the slip.
     - signoff run signoff/cdac.toml: array_weights reads 0.065 to 0.101
       unit and array_alpha -0.024 to -0.038 LSB on the extracted array, and
       fault layout_msb_to_bot8 is caught by array_weights at every corner
       (1.02 to 1.04 units). Unlike the plan's reading, netgen in signoff's
       LVS also flags that 0.2 % size difference; the row is still needed
       where LVS would accept it. Fault layout_msb_to_shift is caught by
       LVS.

4. Review of the corners, layout and model landings
===================================================

The corners, the drawn array and the model were read as netlists, waveforms
and records, and the estimator was run on records and stimuli that no test
of the project used. The following table lists the findings that the
self-test step covers. R13, R14 and R18 to R20 belong to the step that draws
the comparator and are in section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R11
     - The stress rows' worst figures at ff_hot were set by the bench's
       start: an operating point left plates floating at levels that no
       reset gives, and the reset's keepers pushed the top plate to
       -0.68 V (2.26 V in the channel, 2.31 V in power-down).
     - Serious for the figures
     - The channel, far-end wake-up and power-down benches start from 0 V
       and ramp VDDA, VDDD and VREF in 0.5 us with RST_N low; bench
       poweron ramps them and holds RST_N low, read by rows poweron_stress
       and poweron_top_min. The stress figure prints the instant of its
       worst pair.
     - Clean-clone CI run of commit 6c08e51 (schematic, extracted DAC):
       poweron_stress 1.94, 1.89 and 2.17 V at tt, ss_cold and ff_hot,
       poweron_top_min -0.016 V at worst; device_stress 1.96, 1.89 and
       2.20 V, powerdown_stress 1.96, 1.82 and 2.18 V, reset_entry_stress
       1.95, 1.82 and 2.17 V. Every worst instant lies in operation after
       the ramp. The rows stay missed at ff_hot, where VDDA is the limit,
       and are listed in signoff/pending; no row was eased.
   * - R12
     - The self-test's error (0.31 to 0.35 LSB) was larger than the INL it
       measures (0.07 to 0.16 LSB at the kit's matching), and the trim
       searched from it doubled the INL.
     - Serious
     - The conversion form of the estimator: one equation a conversion,
       the stimulus a cubic B-spline in time, solved with the pinned
       segment errors and alpha. A trim that applies a segment correction
       only where the record resolves it.
     - usersmile_inl reads the conversion form: 0.208, 0.137 and 0.240 LSB at tt, ss_cold and ff_hot in the clean-clone CI run of commit 6c08e51 (model), met; the pair form read 0.409, 0.225 and 0.332 LSB in the same runs. The pair form's
       figure is printed beside it (shift.usersmile_pairs_lsb, gates
       nothing). make usersmile-distribution over 500 seeds: median 0.200
       LSB and 6.2 % of records above 0.3 LSB in the worse alpha shape at
       four hits a code, against 0.305 LSB and 53.4 % for the pair form
       (doc/usersmile-distribution.md, model). Row usersmile_alternating
       holds the conversion form on the channel's alternating record:
       0.218, 0.115 and 0.227 LSB in the same run. tests/test_model_usersmile.py recovers a planted segmented
       INL without noise within 0.02 LSB in the conversion form (the pair
       form's case is a listed miss, marked xfail: without noise its
       quantisation is not whitened), a sinusoidal drift within the noise
       bound of the fit's covariance, and refuses a stimulus that jumps.
   * - R15
     - The bootstrap's gboost ramp rests on 1.7 MOhm of res_xhigh_po,
       whose temperature coefficient ngspice drops, so the ramp at -40 C
       and 125 C was the 27 C one.
     - Moderate
     - A run outside CI (make bootstrap-temp) scales that resistor by the
       kit's temperature coefficients of res_xhigh_po: x1.1817 at ss_cold,
       x0.7950 at ff_hot.
     - doc/crossings.md, section on the bootstrap resistor at
       temperature (schematic with the extracted array, make
       bootstrap-temp on commit 20b55b6): in the power-down bench gboost
       reaches vin + 0.7 V in 80.1 ns instead of 68.0 ns at ss_cold and in
       32.4 ns instead of 40.7 ns at ff_hot; wake_us, first_excess_lsb and
       error_lsb of the channel and far-end runs are unchanged, and the
       stress figures move by at most 6 mV. Not in CI.
   * - R16
     - The first-code row was met by where the inputs fall against code
       edges (640.75 LSB gave an excess of 0.50 LSB at ff_hot), and vcm
       was 15 to 42 mV from its final value at the first sample.
     - Serious for the margin it claims
     - The first conversion's error is read unquantised: the last trial
       code less the top plate's residue against hold, in LSB from the
       b4 to b0 trial steps, against a later plain conversion. A level of
       16720 Ohm (640.77 LSB) joins first_code. vcm's boost follows a
       divider of its own (vboot) and the slow divider is matched to it,
       so vcm no longer moves at the first sample.
     - Clean-clone CI run of commit 6c08e51 (schematic, extracted DAC):
       first_code at 526.3, 10000, 16720 and 80910 Ohm and every corner,
       worst 0.240 LSB (ss_cold, 5 %), 0.010 to 0.044 LSB at the level
       beside a code edge; wake_far_first worst 0.272 LSB (ss_cold, far =
       5). vcm_first_mv reads -0.99 to 0.83 mV over those channel and
       far-end runs, within the 2 mV of architecture section 4.
   * - R17
     - A trim gated on noise alone lets the alpha tent through, and 27
       values at 3 sigma pass pure noise in about 7 % of records.
     - Serious
     - A segment value is corrected only where it exceeds 3.91 sigma of the
       fit's covariance (Bonferroni over the 27 free values at a
       family-wise rate of 0.25 %) plus the shift bound of its segment,
       the measured alpha peak to peak times the MSB segments to the
       nearer pinned end.
     - The shift bench's trim (100 model converters, alpha stepping by the
       variation that the bench measures on transistors at its corner; the
       rows read tt), clean-clone CI run of commit 6c08e51 (model): trim_worse 0.03 (at most 0.05), trim_halved 0.98 (at least 0.9), met; with alpha stepping by its 0.05 LSB bound 0.01 and 0.02, the second missed and reported (the bound blocks most of the missing unit's correction). At ss_cold and ff_hot, printed and not judged, 0.04 and 0.97, and 0.03 and 0.97.
       tests/test_model_trim.py shows an alpha step of 0.1 LSB passing a
       noise-only gate and raising the INL, and held by the shift bound.
   * - R21
     - Knots counted in conversions fail on a slow field drift, and a sweep
       on the cubic ramp cannot choose them.
     - Serious
     - Knots every 64 codes of the stimulus's travel, from block means of
       the codes with a dead band of 2 LSB, and hits counted in pairs on
       both records.
     - make usersmile-knots (doc/usersmile-knots.md, model): 16 to 256
       codes on an RC charge and a sinusoidal drift, both records, 4, 16
       and 64 hits a code, 100 seeds; the least median error is at 64
       codes. tests/test_model_usersmile.py gives 16 intervals to 1024
       codes of travel at 4 and at 64 conversions a code, and two to a
       drift of 100 codes over 20000 conversions.

5. The comparator drawn
=======================

The preamplifier and the latch are drawn from the kit's device generators
and simulated from their extraction in every bench of the channel. The
following table lists the findings of the fourth review that this step
covers and the checks that came with the drawn cells, then two faults that
this step's own sign-off runs showed (C1 and C2).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R13
     - Two thirds of the figure of merit was OpenROAD's default switching
       activity, which nothing simulated.
     - Moderate
     - The flow bench runs the logic testbench on the flow's final netlist
       over 12 alternating conversions at 8 MHz, dumps a VCD, and reports
       power with it (read_vcd) beside the default figure; it fails if no
       pin is annotated.
     - Flow bench in the clean-clone CI run of commit 5056353 (routed
       logic, typical library): 51.1 uW with the simulated activity, every
       one of 1795 pins annotated, against 41.2 uW at the default activity;
       row logic_power_activity reports it and the datasheet's figure of
       merit uses it (211 fJ a step). tests/test_flow_reports.py reads a
       known report and fails a missing or garbled one.
   * - R14
     - The reset's claim for flops that power up at random was not shown.
     - Moderate
     - The reset test forces every flop to fixed-seed random levels in 32
       draws, 8 of them in CONVERT and 8 in ENTRY mid-count. On the former
       logic 16 draws broke the order; an entry whose levels do not match
       its count now starts again from its first count, and a reset that
       cuts a conversion lowers pd_a (doc/failures/logic-reset-random-entry.md).
     - Row logic_reset_draws, clean-clone CI run of commit 5056353: 0 of 32
       draws failed (RTL in Icarus). Fault logic_entry_resume, which removes
       the restart, is caught by that row. 2000 more draws (seeds 2 to 11)
       run once outside CI also passed.
   * - R18
     - A configuration of kind analog for the comparator would fail the lock
       check without a locked file of its name.
     - Serious
     - signoff/comparator.toml includes the locked
       signoff/comparator.limits.toml (kind, kit and corners, no rows).
     - `signoff run signoff/comparator.toml` beside the locked files: lock
       PASS (2 of 2 items), on the working tree after commit 81a37ec. In a
       clean clone there is no lock to compare, and signoff says so.
   * - R19
     - Nothing checked the matching that the comparator is drawn for, and one
       band-limit MIM put its bottom plate on one output.
     - Serious
     - benches/matching.py reads Magic's extraction of each drawn cell and
       prints the centroid distance of each matched group and the
       capacitance difference of each differential net pair; rows
       centroid_preamp, imbalance_preamp, centroid_latch and imbalance_latch
       hold them. The band-limit capacitance is two opposed half MIMs in
       the schematic and the layout.
     - signoff/comparator.toml in the clean-clone CI run of commit
       ed59b54: centroid_preamp and centroid_latch 0 um (at most 0.1),
       imbalance_preamp 0.61 % and imbalance_latch 0.06 % (at most 2).
       The first latch drawing read 2.37 % (run of commit 5056353), from
       its feeds to the output latch; the output latch now sits above the
       core, mirrored about the same axis
       (doc/failures/latch-feed-imbalance.md). Fault preamp_pair_split
       (AAAA BBBB, DRC and LVS clean) is caught by centroid_preamp. tests/test_matching.py holds known
       placements in both orders, a mirrored pair, a resistor chain, the
       balance and the failures.
   * - R20
     - The comparator deck probed the tail's vdsat through @m, which an
       extraction renumbers.
     - Serious
     - The deck prints the tail's node voltage and the preamplifier's
       current; benches/comparator_post.py takes vdsat from the sizing
       table of nfet_01v8 at the corner (L = 2 um) at the measured current
       a unit.
     - At ss_cold on the schematic the @m probe gave a margin of 0.1821 V
       and the table 0.1845 V (vdsat 0.0935 V at 0.70 uA a unit); on the
       extracted preamplifier the table gives 0.1837 V (signoff sim runs on
       commits fcecd30 and 35dc8c1). tests/test_comparator_post.py holds
       the interpolation, the current of ten units and the failures.
   * - C1
     - The comparator configuration's decision and offset rows failed,
       because their decks held the bias, vcm divider, top switch and
       clock buffer, which are not drawn, as cells of a configuration of
       kind analog.
     - Serious
     - signoff/comparator.toml lists only preamp and latch as its cells;
       the four blocks that feed them in the decks come in from their
       schematics through [spice] include, as bench fixtures, and
       signoff/ntcsar.toml signs them off in the channel.
     - signoff/comparator.toml in the clean-clone CI run of commit
       ed59b54: SIGNOFF PASS; decision_drawn 4.27 ns at ss_cold (at most
       40), offset_drawn -4.77 to 4.19 mV at tt (30 samples, at most
       7.03), on the extracted preamplifier and latch.
   * - C2
     - CI took 39.1 minutes on 8 cores in the run of commit 5056353,
       against an aim of 30.
     - Moderate
     - Every transient run factors with KLU (the model's noise deck keeps
       Sparse, whose .noise is right), and the shift bench's levels and
       the model's front-end deck bound their step at 2 ns instead of
       0.5 ns, where their reads fall on settled nodes.
     - Clean-clone CI run of commit ed59b54: 21.2 minutes, 144 CPU
       minutes in the channel's benches. Side by side on one machine, the
       channel deck took 107 s with KLU against 160 s, a shift level 48 s
       at 2 ns against 82 s, with alpha 1.3e-4 LSB apart. The far-end
       first code at ss_cold moved from 0.284 to 0.330 LSB with KLU (0.303
       LSB at reltol 1e-4), within the 0.5 LSB limit; README section 2
       gives the runs.
