# Power-on start: reference and divider left short of their levels

The first power-on start of the channel bench ramped the supplies and the reference source in 100 ns and opened the bench switches that carry the reference's 1 uF and the divider's 10 nF along the ramp 50 ns after it. At tt and 50 percent the codes read 509, 570 and 510 against 512 and 573 before, error_lsb 2.5 LSB and wake_us 7.50 us (`signoff sim signoff/ntcsar.toml channel --corner tt --at rntc=10000`, deck rerun with every saved node written out).

The reference's switch had 0.01 Ohm. Charging 1 uF along an 18 V/us ramp drops 0.18 V across it, and 50 ns after the ramp, five of its 10 ns time constants, VREF was still 1.2 mV low. The 10 nF node, fed at its ratio through 1 Ohm, was 4 mV low when its switch opened. From there each recovered only through the bench's own time constants, 1 us for the reference and 50 us for the divider, so every code of the run was taken on a moving input.

Fix: the reference's switch has 1 mOhm (a 1 ns time constant), the ramp lasts 500 ns, and both switches open 150 ns after it, which is 15 time constants of the divider's 1 Ohm path and 150 of the reference's. The channel bench at tt and 50 percent then reads the codes, error, wake-up time and supply current of the run before the change: error_lsb 0.5 LSB, wake_us 3.5006 us and iactive_ua 22.18 uA against 0.5, 3.5006 and 22.18 (runs of commit e4e106b and 3ab8260).
