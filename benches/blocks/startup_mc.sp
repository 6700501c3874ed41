* startup_mc: start-up over mismatch at slow_cold, -40 C: no sample may stall (review R7)
* run, one supply a process: mc_vdd=1.62 seed0=1 nseed=200 ngspice -b benches/blocks/startup_mc.sp
* (seed0=101 nseed=200 runs the second half alone)
.include build/kit/slow_cold.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
.control
set num_threads=1
setcs vv = $mc_vdd
setcs ns = $nseed
setcs s0 = $seed0
alterparam vdd=$vv
let vexp = 0
let dnom = 0
let nstart = 0
let nrun = 0
let tmax = 0
echo "seed | vref_op | t_q_us share_q t_x_us | t_settle_us vref_end started"
let sd = $s0
while sd le $ns
* setseed, then reset: every device re-drawn
  setseed $&sd
  reset
  save v(vref) v(vdd) v(xdut.xvref.xcore.s1) v(xdut.xvref.xstart.qk) v(xdut.xvref.xstart.x)
  option temp=-40
  op
  let vexp = v(vref)
  let dnom = v(vdd) - v(xdut.xvref.xcore.s1)
  tran 0.05u 100u 0 0.1u
  let sh = (v(vdd) - v(xdut.xvref.xcore.s1))/dnom
  let qon = (v(xdut.xvref.xstart.qk) gt (v(vdd)/2)) & (v(vdd) gt 0.6)
  let ton = vecmin(time + 1e3*(1 - qon))
  let qoff = (time gt ton) & (v(xdut.xvref.xstart.qk) lt (v(vdd)/2)) & (v(vdd) gt 0.6)
  let tq = vecmin(time + 1e3*(1 - qoff))
  let sq = vecmax(sh*(time eq tq))
  let xoff = (time gt tq) & (v(xdut.xvref.xstart.x) lt (v(vdd)/2)) & (v(vdd) gt 0.6)
  let tx = vecmin(time + 1e3*(1 - xoff))
  let err = abs(v(vref) - vexp)
  let outside = err gt (1m*vexp)
  let tl = vecmax(time*outside)*1e6
  meas tran vend avg v(vref) from=95u to=100u
  let st = (vexp gt 0.94) & (vexp lt 1.06) & (abs(vend - vexp) lt 1m*vexp)
  let nstart = nstart + st
  let nrun = nrun + 1
  if st
    if tl gt tmax
      let tmax = tl
    end
  end
  let tqu = tq*1e6
  let txu = tx*1e6
  echo "$&sd | $&vexp | $&tqu $&sq $&txu | $&tl $&vend $&st"
  let sd = sd + 1
end
echo "vdd $vv: started = $&nstart of $&nrun; longest t_settle of the started samples $&tmax us"
.endc
.end
