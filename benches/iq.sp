* iq bench: I-to-Q phase error from quadrature, in magnitude, and the sense of the lock
.param vctrl=0.6
.param start_deg=90
.param vdd_start={vdd}
.param cycles=207
.param settle_cycles=167
.param ramp_span=0
.include $ROOT/benches/qvco_drive.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn)
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq
.endc
