* qvco schematic, written by micqo netlist through the Hdl21 generator hdl/qvco.py from the design file; not edited by hand
.SUBCKT qvco
+ VDD GND IREF VCTRL IP IN QP QN 
* No parameters

xcore_i
+ IP IN VCTRL VREF EI GND 
+ vco_core
* No parameters


xcore_q
+ QP QN VCTRL VREF EQ GND 
+ vco_core
* No parameters


xtank_i
+ IP IN VDD GND 
+ tank_coil
* No parameters


xtank_q
+ QP QN VDD GND 
+ tank_coil
* No parameters


xcouple
+ EI EQ TAIL GND 
+ couple_coil
* No parameters


xmref
+ IREF IREF GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xrfilter
+ IREF GATE GND 
+ rhigh
+ w='0.5u' l='308.72u' m='1' 

xchold0
+ GATE GND 
+ cap_cmim
+ w='66.615u' l='66.615u' m='1' 

xchold1
+ GATE GND 
+ cap_cmim
+ w='66.615u' l='66.615u' m='1' 

xchold2
+ GATE GND 
+ cap_cmim
+ w='66.615u' l='66.615u' m='1' 

xmtail0
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xmtail1
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xmtail2
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xmtail3
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xmtail4
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xmtail5
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xmtail6
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xmtail7
+ TAIL GATE GND GND 
+ sg13_lv_nmos
+ w='40u' l='0.3u' ng='8' m='1' rfmode='0' 

xrtop
+ VDD VREF GND 
+ rhigh
+ w='6u' l='2.525u' m='1' 

xmbias
+ VREF GATE GND GND 
+ sg13_lv_nmos
+ w='5u' l='0.3u' ng='1' m='1' rfmode='0' 

xcvref0
+ VREF GND 
+ cap_cmim
+ w='25.765u' l='25.765u' m='1' 

xcvdd0
+ VDD GND 
+ cap_cmim
+ w='36.46u' l='36.46u' m='1' 

xcvref1
+ VREF GND 
+ cap_cmim
+ w='25.765u' l='25.765u' m='1' 

xcvdd1
+ VDD GND 
+ cap_cmim
+ w='36.46u' l='36.46u' m='1' 

.ENDS
