# specs/qvco_c_band.toml as of commit a233646 (pass 7), before the layout measured the allowances, with the path
# to the limits from this folder: the start maps, detuning fits and Monte Carlo cases of tests/cases/mode and
# tests/cases/monte_carlo were taken against it.
# QVCO, C band, IHP SG13G2 at 1.2 V
kit = "ihp-sg13g2"
vdd = 1.2
limits = "../../../signoff/qvco.limits.toml"  # the specification's corners and rows
tables = "../../../models/kit_tables.json"  # kit characterisation, written by micqo characterise

[circuit]
frequency_ghz = 4.17
load_ff = 30.0  # every tank node, until the mixer's LO input is known
varactor_gate_max_v = 1.6  # the kit model card's VGS_MAX and VGB_MAX, the project's varactor_gate_voltage row
mirror_ratio = 8  # tail output units per reference unit
bias_fingers = 1  # fingers of one mirror output unit that sink the base reference's current
hbt_instance_stripes = 1  # stripes of each drawn instance of a core HBT: its area draw averages over its instances (doc/sizing.md, pass 7)

[margins]
amplitude_accuracy = 0.15  # the switching estimate against the transient probe
amplitude_accuracy_measured = 0.05  # once measured.amplitude_ratio holds each corner: the spread over VCTRL and a design's move
overshoot = 0.06  # start-up amplitude overshoot, counted in the Vce peak and the varactor gate: 4.7 % in the vce bench, pass 6
startup_gain = 2.2  # gm n Rp
vce = 0.05  # V under the row's limit
varactor_gate = 0.03  # V under the varactor gate limit
saturation = 0.05  # V of the conducting HBT's Vce at its collector trough over the kit model's knee
tail_headroom = 0.05  # V of the tail node over the mirror's saturation voltage
high_injection = 0.5  # on-transistor current against the fT-peak current
split = 0.4  # R_E drop over the split threshold at the simulated amplitude: 0.25 left the cores trading amplitude at fast, VCTRL 1.2 V (doc/sizing.md, passes 3 and 4)
squegging = 0.5  # R_B (C1 + C2 + Cbe) against 2Q/w0
tuning = 0.10  # over the row's range
inductance = 0.02  # coil L off either way, span still contains the target
core_current = 0.01  # under the row's limit
coupling_reactance = 0.5  # anti-phase path at 2 f0 inductive by this share of the coil's reactance
in_phase_mode_deg = 20.0  # transfer angle over the start maps' boundary: the winner's in-phase state left in a few ns
bypass = 0.25  # |Z(C_E)| at 2 f0 against R_E
split_bandwidth = 2.0  # |Z(C_E)| at the envelope bandwidth against R_E
phase_noise_db = 1.0
monte_carlo_deg = 0.3  # the Monte Carlo estimate held under the row by this much (doc/sizing.md, pass 7)
varactor_q = 10.0  # least Q of a MOS varactor unit at 4.17 GHz over VCTRL and a 0.35 V swing

[allowances]
wiring_ff = 15.0  # per tank node, until the extraction measures it
asymmetry_ff = 1.0  # I against Q tank, extracted
tail_wiring_ff = 20.0  # tail node, until the extraction measures it
coupling_factor = 1.5  # tank-to-tank k over the dipole estimate, until the filament sum of placed coils
core_um2 = 30000.0  # both cores, mirror and bias besides their capacitors, until the layout exists
in_phase_shift = 0.034  # in-phase state over quadrature frequency, start maps of the pass-5 design
mode_boundary_deg = {typ = -78.0, fast = -84.5, slow = -66.5}  # transfer angle where the start maps' escape stops
lock_floor = 0.333  # f_L = f0/(2Q) (R_ref/R_E)^p (floor + slope |Z_anti || Z_e|), detuning fits of seventeen networks
lock_slope = 0.0217  # per Ohm
lock_r_e_ohm = 180.0
lock_r_e_power = 0.82
noise_factor = 3.0  # Leeson F, until the pn bench measures it
mc_hbt_capacitance = 0.69  # share of a core HBT's capacitance at its bias point that its area draw moves in oscillation (doc/sizing.md, pass 7)
lock_am_fm = 0.85  # lock range against the varactors' AM-to-FM gain over VCTRL (doc/sizing.md, pass 7)

[measured]  # the winners of earlier passes against their schematic benches (micqo winner; doc/sizing.md)
lock_range_ratio = 1.0  # the lock equation is fitted to this circuit's detuning runs (doc/sizing.md, pass 6)
coupled_mismatch_factor = 0.96  # pass 6's winner: the lock fit's mismatch with the K lines less that without, over f0 k, at VCTRL 0.6 V
core_current_ratio = 1.056  # pass 6's winner: 1.951 mA of the tune bench over the equations' 1.846 mA at typ
schematic_mismatch_mhz = 0.8  # pass 6's winner: the lock fit's mismatch without the K lines at VCTRL 0.6 V
c_offset_ff = 0.0  # f0 within 1 % of the equations (-0.8 and -0.7 %), so no capacitance is taken back
amplitude_ratio = {typ = 1.49, fast = 1.54, slow = 1.64}  # pass 6's winner: the amplitude bench over the equations, VCTRL 0 V

[ranges]
tank_w_um = [6, 14]
tank_d_um = [150.0, 400.0]
couple_w_um = [4, 12]
couple_d_um = [60.0, 300.0]
nx = [2, 3, 4, 5, 6, 8]
divider_ratio = [0.5, 0.97]  # C1 / (C1 + C2)
divider_ff = [80.0, 400.0]  # C1 + C2
vref_v = [1.0, 1.17]
c_e_pf = [0.5, 4.0]  # solved: the largest the split bandwidth allows
varactor_instances = [1, 12]  # solved: the fewest units that tune, as many instances as allowed
varactor_multiplier = [1, 16]
tail_ma = [1.8, 3.0]  # solved: the whole core current limit at typ, less its margin
gap_um = [10.0, 150.0]
r_b_ohm = [200.0, 20000.0]
r_e_ohm = [5.0, 400.0]

[start]  # first trial: the pass-5 winner with the coupling coil that the start maps left in about 5 ns
tank_w = 9
tank_d = 250.0
couple_w = 12
couple_d = 170.0
nx = 6
divider_ratio = 0.97
divider_ff = 384.0
vref = 1.17
varactor_unit = "w5_l0.25_ng2"
mirror_scale = "w2l1"
mirror_filter = "r250k_c20p"
gap = 148.0

[search]
sampler = "tpe"
seed = 7
trials = 250  # TPE
polish = 250  # pattern search from the best TPE trial, each probe a trial of the same study
cover_all_corners = false  # hold the stretch span rows too
