* probe_nocoil: a varactor and a MIM pair under a core, MIMs and a tail switch, written in the style of the Hdl21 netlists
.SUBCKT core
+ P N VCTRL GND 
* No parameters

xvar0
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xcfix0
+ P M 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcfix1
+ M N 
+ cap_cmim
+ w='10u' l='10u' m='1' 

.ENDS
.SUBCKT probe_nocoil
+ VDD GND VCTRL IP IN QP QN 
* No parameters

xcore_i
+ IP IN VCTRL GND 
+ core
* No parameters

xcq
+ QP QN 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xce
+ EI EQ 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcvdd
+ VDD GND 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xmtail
+ TAIL VCTRL GND GND 
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1' rfmode='0' 

.ENDS
