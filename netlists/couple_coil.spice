.subckt couple_coil LA LB TAIL GND
XL1 LA TAIL LB GND inductor3 w=6u s=2.1u d=60u nr_r=2
.ends
