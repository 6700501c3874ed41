* startup_lift: the injection's lift against the offset (slow_cold kit, mismatch)
* run: mc_vdd=1.62 seed0=1 nseed=50 ngspice -b benches/blocks/startup_lift.sp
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
* loop open at the gate line: the amplifier drives PGA, Vpgb forces PGB
Vpgb pgb 0 dc {vdd}
* Rxoff ties X low (injection off) when set to 1 Ohm; Iat: test current into A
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
* window: kick released (QK low), injection on (X high); nbad: points with PGA over PGB, where the loop can rest (0 passes)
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
* bal 0: balance found; 1: PGA under PGB even at -60 nA (margin a bound); 2: no balance up to +60 nA (margin -1000)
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
