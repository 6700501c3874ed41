* noise: output noise density at VREF, 0.1 Hz..100 kHz, code 32
.include $ROOT/cells/goolev_vref.spice
* supply; ac 1 names it the noise input
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
* nodesets from the transient's end
* They are 0 for the transient (its first point, at 0 V of supply, is all zero anyway); alterparam
* and reset then start the .op of the noise run from the settled right branch, not from zero.
.param ns_vref=0 ns_pg=0 ns_a=0 ns_b=0 ns_e2=0 ns_sense=0 ns_e3=0 ns_d1=0 ns_d2=0 ns_tail=0 ns_ib=0
.nodeset v(vref)={ns_vref} v(xdut.pg)={ns_pg} v(xdut.xvref.a)={ns_a} v(xdut.xvref.b)={ns_b}
+ v(xdut.xvref.e2)={ns_e2} v(xdut.xvref.sense)={ns_sense} v(xdut.xvref.e3)={ns_e3}
+ v(xdut.xvref.d1)={ns_d1} v(xdut.xvref.d2)={ns_d2} v(xdut.xvref.tail)={ns_tail} v(xdut.xvref.ib)={ns_ib}
.control
set num_threads=1
let vtr = 0
let vpr = 0
let itr = 0
let vop = 0
let iop = 0
let ok = 0
* settled state from a supply ramp
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
meas tran n_pg find v(xdut.pg) at=100u
meas tran n_a find v(xdut.xvref.a) at=100u
meas tran n_b find v(xdut.xvref.b) at=100u
meas tran n_e2 find v(xdut.xvref.e2) at=100u
meas tran n_sense find v(xdut.xvref.sense) at=100u
meas tran n_e3 find v(xdut.xvref.e3) at=100u
meas tran n_d1 find v(xdut.xvref.d1) at=100u
meas tran n_d2 find v(xdut.xvref.d2) at=100u
meas tran n_tail find v(xdut.xvref.tail) at=100u
meas tran n_ib find v(xdut.xvref.ib) at=100u
let vtr = vt
let vpr = vpp
let itr = it
let ok = (vtr gt 0.94) & (vtr lt 1.06) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
if ok
  alterparam ns_vref = $&vt
  alterparam ns_pg = $&n_pg
  alterparam ns_a = $&n_a
  alterparam ns_b = $&n_b
  alterparam ns_e2 = $&n_e2
  alterparam ns_sense = $&n_sense
  alterparam ns_e3 = $&n_e3
  alterparam ns_d1 = $&n_d1
  alterparam ns_d2 = $&n_d2
  alterparam ns_tail = $&n_tail
  alterparam ns_ib = $&n_ib
  reset
* ngspice refuses .noise under KLU (the configuration's solver)
  option sparse
  op
  let vop = v(vref)
  let iop = i(vsup)
  let ok = (abs(vop - vtr) lt 1m) & (-iop gt idd_lo) & (-iop lt idd_hi)
end
if ok
* supply-to-VREF gain, against the noise run's own
  ac dec 20 0.1 100k
  let gain_ac = mag(v(vref))
  wrdata ac_gain.txt gain_ac
  noise v(vref) vsup dec 20 0.1 100k 1
  let total_uvrms = onoise_total*1e6
  echo total_0p1hz_100khz_uvrms = $&total_uvrms
  setplot previous
  write noise1.raw
  let idd_op_ua = -iop*1e6
  echo vref_tran_v = $&vtr
  echo vref_op_v = $&vop
  echo idd_op_ua = $&idd_op_ua
  echo noise_ok = 1
else
  echo no figure: off the right branch: tran vref $&vtr pp $&vpr idd $&itr, op vref $&vop idd $&iop
end
.endc
.end
