* coil AC bench: differential inductance, Q and self-resonance of both coils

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

.control
set noaskquit

* AT THE FREQUENCY SERVED
ac lin 1 4.17e9 4.17e9
let tank_z = v(tla) - v(tlb)
let tank_l_nh = imag(tank_z) / (2 * pi * 4.17e9) * 1e9
let tank_q = imag(tank_z) / real(tank_z)
print tank_l_nh tank_q

ac lin 1 8.34e9 8.34e9
let couple_z = v(cla) - v(clb)
let couple_l_nh = imag(couple_z) / (2 * pi * 8.34e9) * 1e9
let couple_q = imag(couple_z) / real(couple_z)
print couple_l_nh couple_q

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
