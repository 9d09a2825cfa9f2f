* probe_nocoil, extracted by Magic
.subckt probe_nocoil VDD GND VCTRL IP IN QP QN
X0 IP xcore_i_m cap_cmim l=10u w=10u
X1 xcore_i_m IN cap_cmim l=10u w=10u
X2 QP QN cap_cmim l=10u w=10u
X3 ei eq cap_cmim l=10u w=10u
X4 VCTRL IP VCTRL GND sg13_lv_nmos ad=0.475p pd=2.88u as=2.7186p ps=26u w=2.5u l=0.25u pre_layout=0
X5 VCTRL IP VCTRL GND sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=0.25u pre_layout=0
X6 tail VCTRL GND GND sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 VDD GND cap_cmim l=10u w=10u
Cw0 GND IN 1.66959e-15
Cw1 GND IP 2.01215e-15
Cw2 GND QN 1.66959e-15
Cw3 GND QP 8.6755e-16
Cw4 GND VCTRL 1.06076e-15
Cw5 GND VDD 2.00519e-15
Cw6 GND ei 8.8659e-16
Cw7 GND eq 1.8806e-15
Cw8 GND tail 1.527e-16
Cw9 GND xcore_i_m 3.53549e-15
Cw10 IN IP 1.904e-17
Cw11 IN QN 2.1101e-16
Cw12 IN QP 1.904e-17
Cw13 IN xcore_i_m 1.17027e-15
Cw14 IP VCTRL 2.2222e-16
Cw15 IP xcore_i_m 1.66307e-15
Cw16 QN QP 8.2282e-16
Cw17 QN ei 1.904e-17
Cw18 QN eq 2.1101e-16
Cw19 QN xcore_i_m 1.904e-17
Cw20 QP ei 3.8373e-16
Cw21 QP eq 1.904e-17
Cw22 QP xcore_i_m 3.8373e-16
Cw23 VCTRL tail 1.977e-17
Cw24 VCTRL xcore_i_m 2.558e-17
Cw25 VDD ei 3.8373e-16
Cw26 VDD eq 1.904e-17
Cw27 ei eq 8.2282e-16
.ends probe_nocoil
