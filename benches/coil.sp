* coil AC bench: differential inductance against the design target, Q and self-resonance of both coils

* TANK COIL
Xtank tla tlb tvdd 0 tank_coil
Vtank tvdd 0 dc {vdd}
Itank_a 0 tla dc 0 ac 1
Itank_b tlb 0 dc 0 ac 1

* COUPLING COIL
Xcouple cla clb ctail 0 couple_coil
Vcouple ctail 0 dc 0
Icouple_a 0 cla dc 0 ac 1
Icouple_b clb 0 dc 0 ac 1

* DESIGN TARGETS, from the coil library
Vtank_target tank_target 0 dc {tank_coil_target_nh}
Vcouple_target couple_target 0 dc {couple_coil_target_nh}

.control
set noaskquit
* The targets go into control variables, since vectors of the op plot are out of reach in the ac plots.
op
let target = v(tank_target)
set tank_target = "$&target"
let target = v(couple_target)
set couple_target = "$&target"

* AT THE FREQUENCY SERVED
ac lin 1 4.17e9 4.17e9
let tank_z = v(tla) - v(tlb)
let tank_l_nh = imag(tank_z) / (2 * pi * 4.17e9) * 1e9
let tank_q = imag(tank_z) / real(tank_z)
let tank_l_dev_pct = (tank_l_nh / $tank_target - 1) * 100
print tank_l_nh tank_q tank_l_dev_pct

ac lin 1 8.34e9 8.34e9
let couple_z = v(cla) - v(clb)
let couple_l_nh = imag(couple_z) / (2 * pi * 8.34e9) * 1e9
let couple_q = imag(couple_z) / real(couple_z)
let couple_l_dev_pct = (couple_l_nh / $couple_target - 1) * 100
print couple_l_nh couple_q couple_l_dev_pct

* SELF-RESONANCE
ac dec 400 1e9 200e9
let tank_x = imag(v(tla) - v(tlb))
let couple_x = imag(v(cla) - v(clb))
meas ac tank_srf_hz when tank_x=0 cross=1
meas ac couple_srf_hz when couple_x=0 cross=1
let tank_srf_ghz = tank_srf_hz / 1e9
let couple_srf_ghz = couple_srf_hz / 1e9
print tank_srf_ghz couple_srf_ghz
.endc
.end
