* couple_coil schematic, written by micqo netlist from the design file; not edited by hand
.subckt couple_coil LA LB TAIL GND
XL1 LA TAIL LB GND inductor3 w=6u s=2.1u d=170u nr_r=2
.ends
