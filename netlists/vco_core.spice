* vco_core schematic, written by micqo netlist through the Hdl21 generator hdl/qvco.py from the design file; not edited by hand
.SUBCKT vco_core
+ P N VCTRL VREF COUPLE GND 
* No parameters

xqp0
+ P BP CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqp1
+ P BP CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqp2
+ P BP CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqp3
+ P BP CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqp4
+ P BP CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqn0
+ N BN CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqn1
+ N BN CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqn2
+ N BN CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqn3
+ N BN CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xqn4
+ N BN CE GND 
+ npn13G2
+ Nx='1' Ny='1' m='1' 

xc1p
+ N BP 
+ cap_cmim
+ w='15.58u' l='15.58u' m='1' 

xc1n
+ P BN 
+ cap_cmim
+ w='15.58u' l='15.58u' m='1' 

xc2p
+ BP GND 
+ cap_cmim
+ w='3.535u' l='3.535u' m='1' 

xc2n
+ BN GND 
+ cap_cmim
+ w='3.535u' l='3.535u' m='1' 

xrbp
+ VREF BP GND 
+ rppd
+ w='2u' l='4.37u' m='1' 

xrbn
+ VREF BN GND 
+ rppd
+ w='2u' l='4.37u' m='1' 

xre
+ CE COUPLE GND 
+ rppd
+ w='4u' l='3.435u' m='1' 

xce
+ CE COUPLE 
+ cap_cmim
+ w='25.635u' l='25.635u' m='1' 

xvarp0
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp1
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp2
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp3
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp4
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp5
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp6
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp7
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp8
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp9
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarp10
+ VCTRL P VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn0
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn1
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn2
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn3
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn4
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn5
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn6
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn7
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn8
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn9
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xvarn10
+ VCTRL N VCTRL GND 
+ sg13_lv_nmos
+ w='5u' l='0.25u' ng='2' m='1' rfmode='1' 

xcfixp
+ P N 
+ cap_cmim
+ w='12.145u' l='12.145u' m='1' 

xcfixn
+ N P 
+ cap_cmim
+ w='12.145u' l='12.145u' m='1' 

.ENDS
