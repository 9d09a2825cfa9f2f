* QVCO bench include, written by micqo netlist from qvco.json; not edited by hand.
* The reference current that the bench drives into IREF, the stripes of one core HBT instance, and
* top-level K lines between the placed coils: the filament sum of the drawn coils at the design's gap,
* row tank I, coupling coil, tank Q, until the qvco layout exists. The DUT instance is XDUT.
.param iref=290u
.param hbt_stripes=1
*
*  first half            second half           M/pH        k
*  tank_i.A                 tank_q.A                    -0.398 -5.795e-04
*  tank_i.A                 tank_q.B                    -0.169 -2.455e-04
*  tank_i.B                 tank_q.A                    -1.048 -1.524e-03
*  tank_i.B                 tank_q.B                    -0.398 -5.791e-04
*  couple.A                 tank_q.A                    -1.697 -3.006e-03
*  couple.A                 tank_q.B                    -1.161 -2.056e-03
*  couple.B                 tank_q.A                    -3.770 -6.678e-03
*  couple.B                 tank_q.B                    -2.394 -4.239e-03
*  tank_i.A                 couple.A                    -2.394 -4.242e-03
*  tank_i.A                 couple.B                    -1.161 -2.056e-03
*  tank_i.B                 couple.A                    -3.770 -6.679e-03
*  tank_i.B                 couple.B                    -1.697 -3.004e-03
K_tank_i_a_tank_q_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A -5.794510e-04
K_tank_i_a_tank_q_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B -2.454825e-04
K_tank_i_b_tank_q_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A -1.523606e-03
K_tank_i_b_tank_q_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B -5.791162e-04
K_couple_a_tank_q_a L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_A -3.005970e-03
K_couple_a_tank_q_b L.XDUT.XCOUPLE.XL1.L_A L.XDUT.XTANK_Q.XL1.L_B -2.055972e-03
K_couple_b_tank_q_a L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_A -6.677598e-03
K_couple_b_tank_q_b L.XDUT.XCOUPLE.XL1.L_B L.XDUT.XTANK_Q.XL1.L_B -4.238965e-03
K_tank_i_a_couple_a L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_A -4.242021e-03
K_tank_i_a_couple_b L.XDUT.XTANK_I.XL1.L_A L.XDUT.XCOUPLE.XL1.L_B -2.055683e-03
K_tank_i_b_couple_a L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_A -6.678535e-03
K_tank_i_b_couple_b L.XDUT.XTANK_I.XL1.L_B L.XDUT.XCOUPLE.XL1.L_B -3.003805e-03
