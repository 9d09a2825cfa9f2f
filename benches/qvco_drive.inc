* QVCO bench drive, included by every QVCO deck: the DUT, the supply, the bench's IREF, VCTRL, 30 fF on
* each tank node, and the start-up kicks. A deck sets vctrl, start_deg, vdd_start, cycles, settle_cycles and
* ramp_span. vdd_start is the supply at the operating point; below vdd, the supply steps to vdd in 100 ps.
* VCTRL holds vctrl for settle_cycles and then ramps by ramp_span until the end of the run.
* detune_ff, when a run sets it, adds that capacitance on each node of tank I (negative: of tank Q), for
* the lock-range fit of micqo winner; every bench deck runs with 0. max_step is the transient's largest
* step, 5 ps from the time-step study (doc/benches.md), which the time-step test halves.
* start_deg is where the Q kick falls in a period of the nominal frequency after the I kick (negative:
* before it); 0 is an in-phase start, both kicks together, the Q kick 10 % smaller so that the symmetry is
* not exact.
.include $ROOT/models/qvco_bench.spice
.param f_nominal=4.17e9
.param kick_at=0.5n
.param kick=200u
.param q_delay={start_deg/360/f_nominal}
.param q_kick={start_deg == 0 ? 0.9*kick : kick}

Xdut vdd 0 iref vctrl ip in qp qn qvco
Vdd vdd 0 pwl(0 {vdd_start} 100p {vdd})
Vbench bench 0 dc {vdd}
Iref bench iref dc {iref}
* the stripes of one core HBT instance, as a node the control scripts can read
Vstripes stripes 0 dc {hbt_stripes}
Vctrl vctrl 0 pwl(0 {vctrl} {settle_cycles/f_nominal} {vctrl} {cycles/f_nominal} {vctrl+ramp_span})
Cip ip 0 30f
Cin in 0 30f
Cqp qp 0 30f
Cqn qn 0 30f
.param detune_ff=0
Cdetune_ip ip 0 {max(detune_ff, 0) * 1f + 1a}
Cdetune_in in 0 {max(detune_ff, 0) * 1f + 1a}
Cdetune_qp qp 0 {max(-detune_ff, 0) * 1f + 1a}
Cdetune_qn qn 0 {max(-detune_ff, 0) * 1f + 1a}
Ikick_i in ip pulse(0 {kick} {kick_at} 10p 10p 20p 1)
Ikick_q qn qp pulse(0 {q_kick} {kick_at+q_delay} 10p 10p 20p 1)
.option method=trap
.param max_step=5p
.tran {max_step} {cycles/f_nominal} 0 {max_step}
