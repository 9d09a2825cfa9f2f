* amplitude bench: smaller of the I and Q differential peaks over the settled cycles
.param vctrl=0
.param start_deg=90
.param vdd_start={vdd}
.param cycles=93
.param settle_cycles=53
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
