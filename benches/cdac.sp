cdac_array capacitance of each bottom-plate group to the top plate
* ============================================================================
* cdac.sp  group-to-top capacitance, shift ratio and bit weights
* ============================================================================
* Each copy of the array drives one group with 1 V at 1 MHz while its top
* plate, every other group and the substrate sit at AC ground. The current in
* the top source is then the capacitance of that group to top alone, bus
* coupling included, and nothing that loads top elsewhere enters it.

.param vtop = {vdd/2}

* ---------------------------------------------------------------- one copy a group
*      top  bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd bots
xg9    t9   d9   0    0    0    0    0    0    0    0    0    0    0    cdac_array
xg8    t8   0    d8   0    0    0    0    0    0    0    0    0    0    cdac_array
xg7    t7   0    0    d7   0    0    0    0    0    0    0    0    0    cdac_array
xg6    t6   0    0    0    d6   0    0    0    0    0    0    0    0    cdac_array
xg5    t5   0    0    0    0    d5   0    0    0    0    0    0    0    cdac_array
xg4    t4   0    0    0    0    0    d4   0    0    0    0    0    0    cdac_array
xg3    t3   0    0    0    0    0    0    d3   0    0    0    0    0    cdac_array
xg2    t2   0    0    0    0    0    0    0    d2   0    0    0    0    cdac_array
xg1    t1   0    0    0    0    0    0    0    0    d1   0    0    0    cdac_array
xg0    t0   0    0    0    0    0    0    0    0    0    d0   0    0    cdac_array
xgd    td   0    0    0    0    0    0    0    0    0    0    dd   0    cdac_array
xgs    ts   0    0    0    0    0    0    0    0    0    0    0    ds   cdac_array

vt9    t9   0    dc {vtop}
vt8    t8   0    dc {vtop}
vt7    t7   0    dc {vtop}
vt6    t6   0    dc {vtop}
vt5    t5   0    dc {vtop}
vt4    t4   0    dc {vtop}
vt3    t3   0    dc {vtop}
vt2    t2   0    dc {vtop}
vt1    t1   0    dc {vtop}
vt0    t0   0    dc {vtop}
vtd    td   0    dc {vtop}
vts    ts   0    dc {vtop}

vb9    d9   0    dc 0 ac 1
vb8    d8   0    dc 0 ac 1
vb7    d7   0    dc 0 ac 1
vb6    d6   0    dc 0 ac 1
vb5    d5   0    dc 0 ac 1
vb4    d4   0    dc 0 ac 1
vb3    d3   0    dc 0 ac 1
vb2    d2   0    dc 0 ac 1
vb1    d1   0    dc 0 ac 1
vb0    d0   0    dc 0 ac 1
vbd    dd   0    dc 0 ac 1
vbs    ds   0    dc 0 ac 1

* ---------------------------------------------------------------- whole top plate
* top driven, every plate and the substrate at AC ground
xtop   tall 0    0    0    0    0    0    0    0    0    0    0    0    cdac_array
vtall  tall 0    dc {vtop} ac 1

.control
ac lin 1 1meg 1meg

* ---------------------------------------------------------------- figures
let w = 2 * pi * 1e6
let counts = vector(12)
let caps = vector(12)
let counts[0] = 512
let counts[1] = 256
let counts[2] = 128
let counts[3] = 64
let counts[4] = 32
let counts[5] = 16
let counts[6] = 8
let counts[7] = 4
let counts[8] = 2
let counts[9] = 1
let counts[10] = 1
let counts[11] = 61
let caps[0] = mag(i(vt9)) / w
let caps[1] = mag(i(vt8)) / w
let caps[2] = mag(i(vt7)) / w
let caps[3] = mag(i(vt6)) / w
let caps[4] = mag(i(vt5)) / w
let caps[5] = mag(i(vt4)) / w
let caps[6] = mag(i(vt3)) / w
let caps[7] = mag(i(vt2)) / w
let caps[8] = mag(i(vt1)) / w
let caps[9] = mag(i(vt0)) / w
let caps[10] = mag(i(vtd)) / w
let caps[11] = mag(i(vts)) / w

let bits = caps[0] + caps[1] + caps[2] + caps[3] + caps[4] + caps[5] + caps[6] + caps[7] + caps[8] + caps[9]
let unit = bits / 1023
let alpha_error_lsb = 1023 * caps[11] / bits - 61
let weight_error_units = vecmax(abs(caps / unit - counts))
let unit_ff = unit * 1e15
let top_pf = mag(i(vtall)) / w * 1e12
print alpha_error_lsb weight_error_units unit_ff top_pf
.endc

.end
