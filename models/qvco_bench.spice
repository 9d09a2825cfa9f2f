* QVCO bench include, written by micqo netlist from qvco.json; not edited by hand.
* The reference current that the bench drives into IREF, the stripes of one core HBT instance, and
* top-level K lines between the placed coils: the filament sum of the drawn coils at the design's gap,
* row tank I, coupling coil, tank Q, until the qvco layout exists. The DUT instance is XDUT.
.param iref=375u
.param hbt_stripes=6
*
*  first half            second half           M/pH        k
*  tank_i.A                 tank_q.A                    -0.245 -3.614e-04
*  tank_i.A                 tank_q.B                    -0.086 -1.270e-04
*  tank_i.B                 tank_q.A                    -0.807 -1.188e-03
*  tank_i.B                 tank_q.B                    -0.245 -3.611e-04
*  couple.A                 tank_q.A                    -3.949 -5.567e-03
*  couple.A                 tank_q.B                    -2.478 -3.493e-03
*  couple.B                 tank_q.A                    -6.432 -9.065e-03
*  couple.B                 tank_q.B                    -3.851 -5.426e-03
*  tank_i.A                 couple.A                    -3.851 -5.429e-03
*  tank_i.A                 couple.B                    -2.478 -3.493e-03
*  tank_i.B                 couple.A                    -6.432 -9.065e-03
*  tank_i.B                 couple.B                    -3.949 -5.564e-03
K_tank_i_a_tank_q_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A -3.613546e-04
K_tank_i_a_tank_q_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B -1.269976e-04
K_tank_i_b_tank_q_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A -1.187861e-03
K_tank_i_b_tank_q_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B -3.611415e-04
K_couple_a_tank_q_a L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A -5.567334e-03
K_couple_a_tank_q_b L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B -3.492547e-03
K_couple_b_tank_q_a L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A -9.065457e-03
K_couple_b_tank_q_b L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B -5.426159e-03
K_tank_i_a_couple_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_A -5.429284e-03
K_tank_i_a_couple_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_B -3.492601e-03
K_tank_i_b_couple_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_A -9.065316e-03
K_tank_i_b_couple_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_B -5.564129e-03
