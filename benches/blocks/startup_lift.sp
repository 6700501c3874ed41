* startup_lift: the injection's lift against the offset, in the window where only the injection acts (the
* zero-state kick released, QK low; the injection on, X high). The IP with its loop opened at the gate line
* (goolev_vref_open: the amplifier drives PGA, the bank and the start-up see PGB, forced by Vpgb), slow_cold
* kit with the kit's mismatch on, -40 C, trim code 32, supply mc_vdd, fixed seeds seed0..nseed (from the
* environment). Per sample:
*  1. PGB swept down from vdd (core current rising, injection on); nominal: the core current where
*     A - SENSE crosses zero on the running side; the window: QK low and X high; nbad, the points of the
*     window where PGA lies above PGB (the amplifier would pull the core current down there: a point where
*     the closed loop can rest). 0 is a pass.
*  2. At four points in the window (5, 30, 60 and 90% of its span of core current), PGB held:
*     v_on, A - SENSE with the injection on; v_off, the same with X tied low by Rxoff (injection off);
*     v_bal, A - SENSE where PGA comes down to PGB while a test current into A is swept from -60 to +60 nA
*     with the injection on (the input the loop needs to balance there). lift = v_on - v_off;
*     offset = v_bal - v_off (what the amplifier's and the core's mismatch ask of A, positive: the bad
*     sign); margin = v_on - v_bal = lift - offset. bal = 0 where the sweep finds the balance; 1 where PGA
*     is under PGB even at -60 nA (margin at least the figure printed, v_bal taken at -60 nA); 2 where PGA
*     stays over PGB even at +60 nA (no balance: the loop can rest there; margin printed as -1000).
* Run from the repository root: mc_vdd=1.62 seed0=1 nseed=50 ngspice -b benches/blocks/startup_lift.sp
.include build/kit/slow_cold.spice
.param MC_MM_SWITCH=1
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
.param vdd=1.8
.include benches/include/dut.spice
Vsup vsrc 0 dc {vdd}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 pga pgb goolev_vref_open
Vpgb pgb 0 dc {vdd}
Rxoff xdut.xstart.x nxo 1e15
Vxo nxo 0 dc 0
Iat 0 xdut.a dc 0
.control
set num_threads=1
setcs vv = $mc_vdd
setcs ns = $nseed
setcs s0 = $seed0
alterparam vdd=$vv
let dn = 0
let nbad = 0
let wlo = 0
let whi = 0
let fr = vector(4)
let fr[0] = 0.05
let fr[1] = 0.3
let fr[2] = 0.6
let fr[3] = 0.9
let pw = vector(4)*0
let von = vector(4)*0
let voff = vector(4)*0
let vbal = vector(4)*0
let shw = vector(4)*0
let bal = vector(4)*0
let nnobal = 0
let tg = 0
let k = 0
let p = 0
let lift = 0
let ofs = 0
let mrg = 0
let minlift = 1e3
let minmrg = 1e3
let maxofs = -1e3
let totbad = 0
let nrun = 0
echo "vdd $vv, -40 C, code 32"
echo "seed | window share lo hi nbad | share v_on_mV v_off_mV v_bal_mV lift_mV offset_mV margin_mV bal (x4)"
let sd = $s0
while sd le $ns
  setseed $&sd
  reset
  save v(vdd) v(pga) v(pgb) v(xdut.a) v(xdut.sense) v(xdut.xcore.s1) v(xdut.xstart.qk) v(xdut.xstart.x)
  option temp=-40
  dc vpgb $vv 0 -4m
  let d = v(vdd) - v(xdut.xcore.s1)
  let ds = v(xdut.a) - v(xdut.sense)
  meas dc pnom when ds=0 cross=LAST
  meas dc dnm find d at=$&pnom
  let dn = dnm
  let sh = d/dn
  let win = (v(xdut.xstart.qk) lt $vv/2) & (v(xdut.xstart.x) gt $vv/2) & (sh gt 0.02)
  let nbad = vecmax(win)*0 + mean(win*(v(pga) gt v(pgb)))*length(win)
  let wlo = vecmin(sh + 10*(1 - win))
  let whi = vecmax(sh*win)
  let k = 0
  while k lt 4
    let tg = wlo + fr[k]*(whi - wlo)
    let pw[k] = vecmax(v(pgb)*((sh ge tg) & win))
    let k = k + 1
  end
  let k = 0
  while k lt 4
    let pk = pw[k]
    alter vpgb dc = $&pk
    alter rxoff = 1e15
    op
    let von[k] = (v(xdut.a) - v(xdut.sense))*1e3
    let shw[k] = (v(vdd) - v(xdut.xcore.s1))/dn
    dc iat -60n 60n 1n
    let dsi = (v(xdut.a) - v(xdut.sense))*1e3
* the sweep's own points, by index (121 of them, -60 nA to +60 nA)
    let isw = vector(length(dsi)) - 60
    let lo = v(pga) lt v(pgb)
    let ib = vecmin(isw + 1e3*(1 - lo))
    let bf = 0
    if ib gt 500
      let bf = 2
      let vbal[k] = 1e3
    else
      if ib lt -59.5
        let bf = 1
      end
      let vbal[k] = mean(dsi*(isw eq ib))*length(dsi)
    end
    let bal[k] = bf
    alter rxoff = 1
    op
    let voff[k] = (v(xdut.a) - v(xdut.sense))*1e3
    let k = k + 1
  end
  let nrun = nrun + 1
  let totbad = totbad + nbad
  let k = 0
  set out = ""
  while k lt 4
    let s_ = shw[k]
    let a_ = von[k]
    let b_ = voff[k]
    let c_ = vbal[k]
    let e_ = bal[k]
    let lift = a_ - b_
    let ofs = c_ - b_
    let mrg = a_ - c_
    if e_ eq 2
      let ofs = 1e3
      let mrg = -1e3
      let nnobal = nnobal + 1
    end
    if lift lt minlift
      let minlift = lift
    end
    if mrg lt minmrg
      let minmrg = mrg
    end
    if (e_ eq 0) & (ofs gt maxofs)
      let maxofs = ofs
    end
    set out = "$out | $&s_ $&a_ $&b_ $&c_ $&lift $&ofs $&mrg $&e_"
    let k = k + 1
  end
  echo "$&sd | $&wlo $&whi $&nbad $out"
  let sd = sd + 1
end
echo "vdd $vv: points where the loop can rest (nbad) $&totbad over $&nrun samples; smallest lift $&minlift mV; largest offset where the sweep finds the balance $&maxofs mV; smallest margin (a bound where bal = 1) $&minmrg mV; points with no balance in the sweep $&nnobal"
.endc
.end
