# Logic smoke bench ended before its third code

After the first tracking after wake-up grew by six cycles, the crossing runs (make crossings on commit 6e45ba7) printed break_before_make as not measured at all four crossings: period_late_s, the time between the second and third VALID pulses, found no third pulse, because the first code now comes at 3.70 us and the third at 7.70 us of a 7.5 us run. The bench had been run at tt, ss_cold and ff_hot before that change only.

Fix: the run lasts 8.5 us. At tt it then prints the first code 3.45 us after PD falls, periods of 2000 ns and an overlap of 0 ns.
