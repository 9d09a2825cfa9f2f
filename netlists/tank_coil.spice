.subckt tank_coil LA LB VDD GND
XL1 LA VDD LB GND inductor3 w=10u s=2.1u d=150u nr_r=2
.ends
