* psrr_sweep: supply rejection from 10 Hz to 1 MHz, trim pins carrying the ripple as in benches/psrr.sp
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
.include $ROOT/benches/include/dut.spice
.param trim_ac=1
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let vtr = 0
let vpr = 0
let itr = 0
let vop = 0
let iop = 0
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
let vtr = vt
let vpr = vpp
let itr = it
op
let vop = v(vref)
let iop = i(vsup)
* 20 points a decade: 1 kHz is a point of the sweep
ac dec 20 10 1meg
let psrr = -db(v(vref)/v(vsrc))
meas ac p1k find psrr at=1k
let ok = (vtr gt 0.94) & (vtr lt 1.06) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
let ok = ok & (abs(vop - vtr) lt 1m) & (-iop gt idd_lo) & (-iop lt idd_hi)
if ok
  set wr_vecnames
  set wr_singlescale
  wrdata psrr_sweep.txt psrr
  echo psrr_1k_db = $&p1k
else
  echo no figure: off the right branch: tran vref $&vtr pp $&vpr idd $&itr, op vref $&vop idd $&iop
end
.endc
.end
