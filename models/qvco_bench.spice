* QVCO bench include, written by micqo netlist from qvco.json; not edited by hand.
* The reference current that the bench drives into IREF, the stripes of one core HBT instance, and
* top-level K lines between the placed coils: the filament sum of the drawn coils at the qvco placement,
* the tank coils turned to face the coupling coil, tank Q the mirror image of tank I, cell edges
* 150 um apart. The DUT instance is XDUT.
.param iref=275u
.param hbt_stripes=1
*
*  first half            second half           M/pH        k
*  tank_i.A                 tank_q.A                     0.137  2.013e-04
*  tank_i.A                 tank_q.B                     0.443  6.522e-04
*  tank_i.B                 tank_q.A                     0.443  6.522e-04
*  tank_i.B                 tank_q.B                     0.137  2.012e-04
*  couple.A                 tank_q.A                     1.155  2.087e-03
*  couple.A                 tank_q.B                     1.022  1.846e-03
*  couple.B                 tank_q.A                     2.637  4.764e-03
*  couple.B                 tank_q.B                     2.469  4.458e-03
*  tank_i.A                 couple.A                    -2.637 -4.766e-03
*  tank_i.A                 couple.B                    -1.155 -2.086e-03
*  tank_i.B                 couple.A                    -2.469 -4.460e-03
*  tank_i.B                 couple.B                    -1.022 -1.845e-03
K_tank_i_a_tank_q_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A 2.012723e-04
K_tank_i_a_tank_q_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B 6.522098e-04
K_tank_i_b_tank_q_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A 6.522098e-04
K_tank_i_b_tank_q_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B 2.011661e-04
K_couple_a_tank_q_a L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A 2.086701e-03
K_couple_a_tank_q_b L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B 1.846000e-03
K_couple_b_tank_q_a L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A 4.763907e-03
K_couple_b_tank_q_b L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B 4.458397e-03
K_tank_i_a_couple_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_A -4.765886e-03
K_tank_i_a_couple_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_B -2.085741e-03
K_tank_i_b_couple_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_A -4.460259e-03
K_tank_i_b_couple_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_B -1.845114e-03
