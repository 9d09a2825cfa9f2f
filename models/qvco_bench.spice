* QVCO bench include, written by micqo netlist from qvco.json; not edited by hand.
* The reference current that the bench drives into IREF, the stripes of one core HBT instance, and
* top-level K lines between the placed coils: the filament sum of the drawn coils at the design's gap,
* row tank I, coupling coil, tank Q, until the qvco layout exists. The DUT instance is XDUT.
.param iref=266.25u
.param hbt_stripes=5
*
*  first half            second half           M/pH        k
*  tank_i.A                 tank_q.A                    -0.375 -5.755e-04
*  tank_i.A                 tank_q.B                    -0.145 -2.220e-04
*  tank_i.B                 tank_q.A                    -1.122 -1.722e-03
*  tank_i.B                 tank_q.B                    -0.375 -5.752e-04
*  couple.A                 tank_q.A                    -1.657 -3.002e-03
*  couple.A                 tank_q.B                    -1.071 -1.940e-03
*  couple.B                 tank_q.A                    -3.526 -6.385e-03
*  couple.B                 tank_q.B                    -2.111 -3.821e-03
*  tank_i.A                 couple.A                    -2.111 -3.823e-03
*  tank_i.A                 couple.B                    -1.071 -1.940e-03
*  tank_i.B                 couple.A                    -3.526 -6.386e-03
*  tank_i.B                 couple.B                    -1.657 -3.000e-03
K_tank_i_a_tank_q_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A -5.755462e-04
K_tank_i_a_tank_q_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B -2.219658e-04
K_tank_i_b_tank_q_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A -1.721546e-03
K_tank_i_b_tank_q_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B -5.751892e-04
K_couple_a_tank_q_a L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A -3.002258e-03
K_couple_a_tank_q_b L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B -1.940414e-03
K_couple_b_tank_q_a L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A -6.385459e-03
K_couple_b_tank_q_b L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B -3.820606e-03
K_tank_i_a_couple_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_A -3.823372e-03
K_tank_i_a_couple_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_B -1.940219e-03
K_tank_i_b_couple_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_A -6.386102e-03
K_tank_i_b_couple_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_B -3.000086e-03
