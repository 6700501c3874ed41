* psrr: supply rejection at 1 kHz (row psrr)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
.include $ROOT/benches/include/dut.spice
* high trim pins carry the ripple too, as CMOS outputs on VDD (dut.spice sets 0)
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
ac lin 1 1k 1k
let psrr = -db(v(vref)/v(vsrc))
let ok = (vtr gt 0.94) & (vtr lt 1.06) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
* the .op that .ac linearises about must be the transient's branch
let ok = ok & (abs(vop - vtr) lt 1m) & (-iop gt idd_lo) & (-iop lt idd_hi)
if ok
  echo psrr_db = $&psrr
else
  echo no figure: off the right branch: tran vref $&vtr pp $&vpr idd $&itr, op vref $&vop idd $&iop
end
.endc
.end
