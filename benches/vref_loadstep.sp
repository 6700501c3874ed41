* vref_loadstep: VREF after a 10 nA DC load step and back, and after the charge kick of a 1 pF sampling capacitor
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
* DC load step, 10 nA
Iload vref 0 dc 0 pwl(0 0 100u 0 100.01u 10n 130u 10n 130.01u 0)
* sampling capacitor, reset to 0 V
Cs cs 0 1p
* switch: pwl-stepped 1 kOhm
Vck ck 0 pwl(0 0 160u 0 160.01u 1 161u 1 161.01u 0)
Bsw vref cs i=(v(vref)-v(cs))*(1e-12 + 1m*v(ck))
* reset to ground, 1 kOhm
Vrs rs 0 pwl(0 1 159.9u 1 159.91u 0 161.1u 0 161.11u 1)
Brs cs 0 i=v(cs)*(1e-12 + 1m*v(rs))
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let vpa = 0
let vpb = 0
let ok = 0
* 20 ns steps at most: the settling times read to 0.02 us
tran 20n 200u 0 20n
* right branch, settled levels
meas tran vta avg v(vref) from=90u to=100u
meas tran vppa pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
meas tran vtb avg v(vref) from=150u to=160u
meas tran vppb pp v(vref) from=150u to=160u
meas tran vload avg v(vref) from=125u to=130u
meas tran vppl pp v(vref) from=125u to=130u
meas tran vmin min v(vref) from=160u to=170u
meas tran vcs find v(cs) at=161u
meas tran vendb avg v(vref) from=195u to=200u
* gate line, start-up's X
meas tran pgpp pp v(xdut.pg) from=160u to=200u
meas tran xmax max v(xdut.xvref.xstart.x) from=160u to=200u
let vpa = vta
let vpb = vtb
let ok = (vta gt 0.94) & (vta lt 1.06) & (vppa lt 10u) & (-it gt idd_lo) & (-it lt idd_hi)
let ok = ok & (vppb lt 10u) & (abs(vtb - vta) lt 10u) & (vppl lt 10u)
* last time outside band
let b1 = 1m*vpa
let b2 = 0.1m*vpa
let eon = abs(v(vref) - vload)
let eoff = abs(v(vref) - vpa)
let ekick = abs(v(vref) - vpb)
let won = (time ge 100u) & (time lt 130u)
let woff = (time ge 130u) & (time lt 160u)
let wkick = (time ge 160u) & (time le 200u)
let ton1 = vecmax(time*won*(eon gt b1)) - 100u
let ton2 = vecmax(time*won*(eon gt b2)) - 100u
let toff1 = vecmax(time*woff*(eoff gt b1)) - 130u
let toff2 = vecmax(time*woff*(eoff gt b2)) - 130u
let tk1 = vecmax(time*wkick*(ekick gt b1)) - 160u
let tk2 = vecmax(time*wkick*(ekick gt b2)) - 160u
* settled 5 us before window end
* An error that never left its band reads as 0 us.
let ok = ok & (ton2 lt 25u) & (toff2 lt 25u) & (tk2 lt 35u) & (abs(vendb - vpb) lt 0.5*b2)
let ton1 = ton1*(ton1 gt 0)
let ton2 = ton2*(ton2 gt 0)
let toff1 = toff1*(toff1 gt 0)
let toff2 = toff2*(toff2 gt 0)
let tk1 = tk1*(tk1 gt 0)
let tk2 = tk2*(tk2 gt 0)
echo before the step $&vta V pp $&vppa, loaded $&vload V pp $&vppl, before the kick $&vtb V pp $&vppb, end $&vendb V
if ok
  set wr_vecnames
  set wr_singlescale
  wrdata vref_loadstep.txt v(vref) v(cs) v(xdut.pg) v(xdut.xvref.xstart.x)
  let shift_mv = (vta - vload)*1e3
  let ton1_us = ton1*1e6
  let ton2_us = ton2*1e6
  let toff1_us = toff1*1e6
  let toff2_us = toff2*1e6
  let dip_mv = (vtb - vmin)*1e3
  let tk1_us = tk1*1e6
  let tk2_us = tk2*1e6
  echo vref_v = $&vta
  echo load_shift_mv = $&shift_mv
  echo load_on_01pct_us = $&ton1_us
  echo load_on_001pct_us = $&ton2_us
  echo load_off_01pct_us = $&toff1_us
  echo load_off_001pct_us = $&toff2_us
  echo kick_dip_mv = $&dip_mv
  echo kick_cs_v = $&vcs
  echo kick_01pct_us = $&tk1_us
  echo kick_001pct_us = $&tk2_us
  let pgpp_mv = pgpp*1e3
  echo kick_pg_pp_mv = $&pgpp_mv
  echo kick_startup_x_v = $&xmax
else
  echo no figure: off the right branch, not settled before an event, or not settled within its window
end
.endc
.end
