* servo held at the operating point's state (needs Rhold and Vhold of benches/cw.inc)
op
let vhold = v(xdut.xsrv.vc) - v(xdut.xsrv.vr)
let vhold_mv = 1e3 * vhold
echo "servo_hold_mv = $&vhold_mv"
alter vhold dc = $&vhold
alter rhold = 1
