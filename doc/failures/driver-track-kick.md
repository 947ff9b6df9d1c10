# Floating MSB plate kicked above VREF at the start of tracking

With the comparator's kickback fixed, the largest device stress in the channel moved to the plate drivers: the MSB slice's pull-down (xs9.xmdn, drain on bot9) reads 2.44 V at tt and 2.55 V at ff_hot (clean-clone CI run of commit f5a4e94) against the 1.98 V of the device_stress row. A channel run at ff_hot and 50 percent that saved the plates, the top plate and gboost (`signoff sim signoff/ntcsar.toml channel --corner ff_hot --at rntc=10000`, with the cascoded comparator and the extracted DAC) shows the cause. At the start of tracking every plate floats, because drv_en has fallen half a cycle earlier, and gboost rises over about 10 ns. A plate pre-loaded to VSS turns its input switch on as soon as gboost passes one threshold, while a plate pre-loaded to VREF, whose switch has its source on vin, waits until gboost is a threshold above vin. The low plates (bot8 to bot0 at code 512) therefore rise first and lift the top plate from 1.03 to 1.27 V, and bot9, still floating at VREF, follows it to 2.28 V before its own switch pulls it down to vin.

The kick is there in every conversion whose plates sit on both rails, and at ff_hot, where VREF equals the 1.98 V limit, any upward kick of a plate at VREF passes the limit. Not fixed in this revision. A fix must make the plates above vin start to move as early as those below it, for example with a PMOS beside each boosted NMOS input switch, which turns on hardest for a plate at VREF. The rows device_stress and powerdown_stress stay listed.
