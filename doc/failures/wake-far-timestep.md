# Far-end wake-up at ss_cold: a run that outlasted its time-out

In the clean-clone CI run of commit c33dfa0 the far-end wake-up bench at ss_cold with far = 5 (convert at 89 percent, sleep, wake at 5 percent) ran out of its 20 minutes, and the row wake_far_time had no figure there. Run alone on a lightly loaded machine (`signoff sim signoff/ntcsar.toml wake_far --corner ss_cold --at far=5`, commit d577d20's deck) it took 13.9 minutes, against about 6 for the same deck at tt; the run met its rows (wake_us 3.5007, first_excess_lsb 0.3167).

The time went into 0.47 ns. The deck rerun with every node saved from 6.79 to 6.84 us (ngspice with signoff's start-up file, one thread) gave 3982 steps between 6.8135 and 6.8140 us, right after the clock's falling edge while the channel is still in power-down: step sizes of 18.8, 37.6 and 75.1 fs over and over, so each step of about 150 fs was refused. Nothing in the channel moved but the clock buffer (clk_in falling from 0.76 V to 0, its middle node rising); the nodes whose voltage reversed direction most often were the BSIM4 body-resistor nodes of the plate drivers' devices (xdrv.xs9.xmdp and its neighbours), in 2800 of the 3982 steps, at nV to uV. That is point-to-point ringing of the trapezoidal rule, which its error control then chases. The same deck without signoff's start-up file (two threads, no ngbehavior=hsa) did not stall, and the run with the bootstrap resistor scaled (make bootstrap-temp) did not either: the stall hangs on numerical detail, not on the circuit.

Fix: the far-end deck damps the trapezoidal rule a little (.options xmu=0.49 against 0.5). Runs of the same deck, same machine, one thread each:

| Case | Undamped | xmu 0.49 | Gear |
|---|---|---|---|
| ss_cold far = 5, minutes | 13.9 | 4.9 | 6.4 |
| ss_cold far = 5, first_excess_lsb | 0.3167 | 0.2719 | not read |
| tt far = 5, minutes | 5.9 | 5.8 | not run |
| tt far = 5, first_excess_lsb | 0.2128 | 0.2070 | not run |

The channel deck at tt and 50 percent read a first input of 511.9781 LSB with xmu 0.49 and 511.9754 LSB undamped (stress 1.9499 against 1.9496 V); with Gear integration it read 512.0210 LSB, a first code of 511 instead of 512, and took longer, so Gear was not taken. Only the far-end deck has the option: the other channel benches did not stall, and their rows near the limits (the stress rows at tt) were left on the integration that they were met with. The difference of 0.045 LSB in first_excess_lsb at ss_cold between the two integrations is the size of the numerical error that the channel benches carry at ngspice's default tolerances.
