* tune bench: frequency at VCTRL 0 and 1.2 V, the range, and the core current with the reference
.param vctrl=0
.param start_deg=90
.param vdd_start={vdd}
.param cycles=93
.param settle_cycles=53
.param ramp_span=0
.include $ROOT/benches/qvco_drive.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) i(vdd)
set wr_singlescale
set wr_vecnames
alterparam vctrl=0
reset
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let isupply = -i(vdd)
let iref = isupply * 0 + @iref[dc]
wrdata wave_low.txt vi vq isupply iref
alterparam vctrl=1.2
reset
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let isupply = -i(vdd)
let iref = isupply * 0 + @iref[dc]
wrdata wave_high.txt vi vq isupply iref
.endc
