* startup_mc_inject: injection into A after start over mismatch, and its release margin (slow_cold kit)
* run, one supply a process: mc_vdd=1.62 tcode=0 seed0=1 nseed=50 ngspice -b benches/blocks/startup_mc_inject.sp
.include build/kit/slow_cold.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
Vpg vpgf 0 dc 0
Rpg vpgf xdut.pg 1e15
.control
set num_threads=1
setcs vv = $mc_vdd
setcs ns = $nseed
setcs s0 = $seed0
setcs tcd = $tcode
alterparam vdd=$vv
alterparam tcode=$tcd
let v1 = 0
let v2 = 0
let v3 = 0
let x1 = 0
let j1 = 0
let j2 = 0
let j3 = 0
let vr = 0
let mg = 0
let on = 0
let jmax = 0
let mgmin = 100
let pg1 = 0
let p1 = 0
let p2 = 0
let x0 = 0
let nx0 = 0
let non = 0
let nrun = 0
echo "trim code $tcd, vdd $vv"
echo "seed | vref_-40 x_-40 inj_-40_nA | vref_27 inj_27_nA | vref_125 inj_125_nA | v_rel margin_pct x0 on"
let sd = $s0
while sd le $ns
  setseed $&sd
  reset
  save v(vref) v(xdut.pg) v(xdut.xvref.xstart.x) @m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id]
  option temp=-40
  op
  let v1 = v(vref)
  let pg1 = v(xdut.pg)
  let x1 = v(xdut.xvref.xstart.x)
  let j1 = abs(@m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id])*1e9
  option temp=27
  op
  let v2 = v(vref)
  let j2 = abs(@m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id])*1e9
  option temp=125
  op
  let v3 = v(vref)
  let j3 = abs(@m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id])*1e9
* 0.88..1.12: code 0 with mismatch lies near 0.91 V at 125 C
  let on = (v1 gt 0.88) & (v1 lt 1.12) & (v2 gt 0.88) & (v2 lt 1.12) & (v3 gt 0.88) & (v3 lt 1.12)
  option temp=-40
* loop opened: PG swept down from 0.25 V over its closed-loop value to 0.02 V under it
  alter rpg = 1
  let p1 = pg1 + 0.25
  if p1 gt $vv
    let p1 = $vv
  end
  let p2 = pg1 - 0.02
  dc vpg $&p1 $&p2 -1m
  let xl = v(xdut.xvref.xstart.x) lt ($vv/2)
  let x0 = 1 - xl[0]
* the last point of the sweep where X is high; the release is the point after it
  let ilast = vecmax((vector(length(xl)) + 1)*(1 - xl)) - 1
  let vv_ = v(vref)
  if ilast lt length(xl) - 1
    let vr = vv_[ilast + 1]
  else
    let vr = 10
  end
  let mg = 100*(1 - vr/v1)
  if x0 eq 0
    let mg = 1e3
  end
  let nrun = nrun + 1
  let non = non + on
  let nx0 = nx0 + x0
  if j1 gt jmax
    let jmax = j1
  end
  if j2 gt jmax
    let jmax = j2
  end
  if j3 gt jmax
    let jmax = j3
  end
  if mg lt mgmin
    let mgmin = mg
  end
  echo "$&sd | $&v1 $&x1 $&j1 | $&v2 $&j2 | $&v3 $&j3 | $&vr $&mg $&x0 $&on"
  let sd = sd + 1
end
echo "trim code $tcd, vdd $vv: on the right branch at all three temperatures $&non of $&nrun; largest injection $&jmax nA; smallest release margin $&mgmin %; X high at the sweep start $&nx0 of $&nrun"
.endc
.end
