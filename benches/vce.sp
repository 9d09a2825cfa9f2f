* vce bench: largest Vce of every HBT over the whole run from a 100 ps supply step, and the device stress
* of the project's own rows: reverse emitter-base voltage, varactor gate-source and gate-bulk voltage,
* collector current per stripe
.param vctrl=0
.param start_deg=90
.param vdd_start=0
.param cycles=113
.param settle_cycles=73
.param ramp_span=0
.include $ROOT/benches/qvco_drive.inc

.control
set noaskquit
save v(ip) v(in) v(qp) v(qn) v(vctrl) v(stripes)
+ v(xdut.xcore_i.ce) v(xdut.xcore_i.bp) v(xdut.xcore_i.bn) v(xdut.xcore_q.ce) v(xdut.xcore_q.bp) v(xdut.xcore_q.bn)
+ @q.xdut.xcore_i.xqp0.qnpn13g2[ic] @q.xdut.xcore_i.xqn0.qnpn13g2[ic] @q.xdut.xcore_q.xqp0.qnpn13g2[ic] @q.xdut.xcore_q.xqn0.qnpn13g2[ic]
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vce_ip = v(ip) - v(xdut.xcore_i.ce)
let vce_in = v(in) - v(xdut.xcore_i.ce)
let vce_qp = v(qp) - v(xdut.xcore_q.ce)
let vce_qn = v(qn) - v(xdut.xcore_q.ce)
let veb_ip = v(xdut.xcore_i.ce) - v(xdut.xcore_i.bp)
let veb_in = v(xdut.xcore_i.ce) - v(xdut.xcore_i.bn)
let veb_qp = v(xdut.xcore_q.ce) - v(xdut.xcore_q.bp)
let veb_qn = v(xdut.xcore_q.ce) - v(xdut.xcore_q.bn)
let vgs_ip = v(ip) - v(vctrl)
let vgs_in = v(in) - v(vctrl)
let vgs_qp = v(qp) - v(vctrl)
let vgs_qn = v(qn) - v(vctrl)
let vgb_ip = v(ip)
let vgb_in = v(in)
let vgb_qp = v(qp)
let vgb_qn = v(qn)
let ic_ip = @q.xdut.xcore_i.xqp0.qnpn13g2[ic] / v(stripes)
let ic_in = @q.xdut.xcore_i.xqn0.qnpn13g2[ic] / v(stripes)
let ic_qp = @q.xdut.xcore_q.xqp0.qnpn13g2[ic] / v(stripes)
let ic_qn = @q.xdut.xcore_q.xqn0.qnpn13g2[ic] / v(stripes)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vi vq vce_ip vce_in vce_qp vce_qn veb_ip veb_in veb_qp veb_qn vgs_ip vgs_in vgs_qp vgs_qn vgb_ip vgb_in vgb_qp vgb_qn ic_ip ic_in ic_qp ic_qn
.endc
