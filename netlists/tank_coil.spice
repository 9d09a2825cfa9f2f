* tank_coil schematic, written by micqo netlist from the design file; not edited by hand
.subckt tank_coil LA LB VDD GND
XL1 LA VDD LB GND inductor3 w=9u s=2.1u d=250u nr_r=2
.ends
