* startup: settling to 0.1% from a 10 us supply ramp (row startup)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let vexp = 0
let iop = 0
op
let vexp = v(vref)
let iop = i(vsup)
tran 0.1u 100u 0 0.1u
let err = abs(v(vref) - vexp)
let outside = err gt (1m*vexp)
let tlast = vecmax(time*outside)
meas tran vend avg v(vref) from=90u to=100u
let ok = (vexp gt 0.94) & (vexp lt 1.06) & (-iop gt idd_lo) & (-iop lt idd_hi)
* the run must end at the .op value: a start-up that settles on a false point gives no figure
let ok = ok & (abs(vend - vexp) lt 1m*vexp)
let tus = tlast*1e6
echo expected $&vexp V, end of transient $&vend V, last outside 0.1% at $&tus us
if ok
  echo t_settle_us = $&tus
else
  echo no figure: the expected value or the end of the transient is off the right branch
end
.endc
.end
