* amp_startup: the reference from a 10 us supply ramp, 150 us
* run: AMP_KIT=build/kit/slow_cold.spice amp_vdd=1.62 amp_temp=-40 ngspice -b benches/blocks/amp_startup.sp
.include $AMP_KIT
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
Vsup vs 0 dc 1.8 pwl(0 0 10u 1.8)
Rsup vs vdd 1
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 goolev_vref
Cl vref 0 10p
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 vdd 1k
.nodeset v(vref)=1.0 v(xdut.xvref.a)=0.7 v(xdut.xvref.b)=0.7 v(xdut.xvref.e2)=0.62 v(xdut.xvref.e3)=0.66
+ v(xdut.xvref.sense)=0.7 v(xdut.pg)=0.4 v(xdut.xvref.d1)=0.8 v(xdut.xvref.d2)=0.8 v(xdut.xvref.tail)=0.22
+ v(xdut.xvref.ib)=0.55
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let vfin = 0
let ifin = 0
let ok = 0
let t_settle_us = 0
let vref_peak_v = 0
let pp_tail_mv = 0
option temp=$amp_temp
alter vsup dc=$amp_vdd
alter @vsup[pwl] = [ 0 0 10u $amp_vdd ]
tran 0.05u 150u
meas tran vf avg v(vref) from=140u to=150u
meas tran ifn avg i(vsup) from=140u to=150u
meas tran vpk max v(vref)
* last 20 us: a relaxation or a ringing loop shows here
meas tran vpp pp v(vref) from=130u to=150u
let vfin = vf
let ifin = -ifn
let vref_peak_v = vpk
let pp_tail_mv = 1e3*vpp
* last sample outside the 0.1% band; the next one starts the settled stretch
let dev = abs(v(vref) - vfin) gt 1e-3*vfin
let n = length(time)
let k = n - 1
while k gt 0
  if dev[k] gt 0
    break
  end
  let k = k - 1
end
let t_settle_us = 1e6*time[k+1]
if k eq n - 1
  let t_settle_us = 1e6*time[k]
end
op
* right branch: supply current 14..27 uA, the nominal 19.8 uA at tt +-30%
let ok = (abs(v(vref) - vfin) lt 1m) & (vfin gt 0.94) & (vfin lt 1.06) & (ifin gt 14u) & (ifin lt 27u)
echo final VREF $&vfin V, supply current $&ifin A
if ok
  echo t_settle_us = $&t_settle_us
  echo vref_peak_v = $&vref_peak_v
  echo pp_tail_mv = $&pp_tail_mv
else
  echo no figures: not settled on the right branch, or the .op disagrees with the transient
end
.endc
.end
