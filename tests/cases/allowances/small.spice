* hand-made extraction of a qvco: Magic's devices and wiring, then one coil with its substrate network
* IP 13, IN 11.5, QP 12, QN 12 fF of wiring; 7.125 fF across tank I, 7.0 across tank Q; tail 15.25 fF
.subckt probe A B
C0 A B 100f
.ends probe
.subckt qvco VDD GND IREF VCTRL IP IN QP QN
X0 VCTRL IP VCTRL GND sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=0.25u rfmode=1
X1 VCTRL QN VCTRL GND sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=0.25u rfmode=1
X2 IP IN cap_cmim l=12.305u w=12.305u
X3 tail gate GND GND sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p
+ ps=10.68u w=5u l=0.3u
X4 vref xcore_i_bp GND rppd l=4.065u w=2u b=0
C0 GND IP 10f
C1 GND IN 9e-15
C2 IP IN 2f
C3 GND QP 10f
C4 GND QN 9.5f
C5 QN QP 2f
C6 IP VDD 1e-15
C7 IN xcore_i_bp 0.5f
C8 QN xcore_q_bp 5e-16
C9 GND tail 12f
C10 tail gate 3f
C11 ei tail 0.25f
Rfloat0 net_1 0 1e15
XTANK_I.XL1 IP VDD IN GND inductor3 w=8u s=2.1u d=250u nr_r=2 csub=0
Cox_LA_tank_i IP sil_tank_i 30f
Cox_LC_tank_i VDD sil_tank_i 59f
Cox_LB_tank_i IN sil_tank_i 31f
Rsub_tank_i sil_tank_i GND 3462.52
Csi_tank_i sil_tank_i GND 15f
.ends qvco
