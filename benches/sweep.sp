* sweep bench: the lock over the whole tuning range, VCTRL ramped slowly from 0 to 1.2 V in one run after
* the cores settle; the quadrature error is read every few cycles along the ramp
.param vctrl=0
.param start_deg=90
.param vdd_start={vdd}
.param settle_cycles=110
.param cycles=710
.param ramp_span=1.2
.include $ROOT/benches/qvco_drive.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) v(vctrl)
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ramp = v(vctrl)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq ramp
.endc
