* trim_taps: vref_trim over codes 0..63: tap fractions, trim law, SENSE pole and resistance, leakage
* the kit header below is the corner: a(c), steps and spans from tt; the pole from slow_cold; leakage from fast_hot
* run: ngspice -b benches/blocks/trim_taps.sp
*   sed 's#build/kit/tt.spice#build/kit/slow_cold.spice#' benches/blocks/trim_taps.sp | ngspice -b
.include build/kit/tt.spice
.include build/netlist/vref_trim.spice

Vdd vdd_src 0 1.8
Rdd vdd_src vdd 1
* E2 and B ideal: the tap resistance is the divider's own
Ve2 e2 0 0.62 ac 1
Vb b 0 0.69 ac 1
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Vt5 t5_src 0 0
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k
* PG, the gate of the deep n-well's bias MW, 1.44 V under VDD and following it, as the bank holds it
* (its VSG plus its degeneration at slow_cold 1.62 V)
Vpg vdd pg 1.44
Xdut vdd 0 b e2 sense t0 t1 t2 t3 t4 t5 pg vref_trim
Iinj 0 sense 0

* SENSE load: the amplifier input pair of vref_core
Va a 0 0.68
Vd d 0 1.2
Itail tail 0 1u
Xmn2 d sense tail 0 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
+ nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
Xmn1 d a tail 0 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
+ nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set numdgt=7
let a27 = vector(64)
let aref = vector(64)
let fpole = vector(64)
let rsense = vector(64)
let err = vector(64)
let vbe2hot = 0
let vdd_sense_db = 0
let vs0 = 0
let code = 0
while code lt 64
  * bits of the code: T5 is the MSB
  let k = code
  let b0 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b1 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b2 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b3 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b4 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b5 = k - 2*floor(k/2)

  * ---- 27 C, 1.8 V: tap fraction ----
  let vs = 1.8
  alter vdd dc = vs
  alter vt0 dc = b0*vs
  alter vt1 dc = b1*vs
  alter vt2 dc = b2*vs
  alter vt3 dc = b3*vs
  alter vt4 dc = b4*vs
  alter vt5 dc = b5*vs
  alter ve2 dc = 0.62
  alter vb dc = 0.69
  alter va dc = 0.68
  alter vd dc = 1.2
  alter iinj dc = 0
  option temp = 27
  op
  let const.a27[const.code] = (v(sense)-v(e2))/(v(b)-v(e2))

* the reference fraction is read cold, where junction leakage is nil
  * ---- -40 C, 1.62 V: reference fraction, SENSE resistance, SENSE pole ----
  let vs = 1.62
  alter vdd dc = vs
  alter vt0 dc = b0*vs
  alter vt1 dc = b1*vs
  alter vt2 dc = b2*vs
  alter vt3 dc = b3*vs
  alter vt4 dc = b4*vs
  alter vt5 dc = b5*vs
  alter ve2 dc = 0.76
  alter vb dc = 0.81
  alter va dc = 0.80
  alter vd dc = 1.02
  option temp = -40
  op
  let const.aref[const.code] = (v(sense)-v(e2))/(v(b)-v(e2))
  let const.vs0 = v(sense)
  alter iinj dc = 1n
  op
  let const.rsense[const.code] = (v(sense) - const.vs0)/1n
  alter iinj dc = 0
  ac dec 40 10k 100meg
  let fp = 0
  meas ac fp when vdb(sense) = -3.0103
  let const.fpole[const.code] = fp

  * ---- 125 C, 1.98 V: leakage error against the reference fraction ----
  let vs = 1.98
  alter vdd dc = vs
  alter vt0 dc = b0*vs
  alter vt1 dc = b1*vs
  alter vt2 dc = b2*vs
  alter vt3 dc = b3*vs
  alter vt4 dc = b4*vs
  alter vt5 dc = b5*vs
  alter ve2 dc = 0.38
  alter vb dc = 0.46
  alter va dc = 0.45
  alter vd dc = 1.38
  option temp = 125
  op
  let const.err[const.code] = v(sense) - (v(e2) + const.aref[const.code]*(v(b)-v(e2)))
  let const.vbe2hot = v(b) - v(e2)
  destroy all
  let const.code = const.code + 1
end
setplot const

* ---- VDD to SENSE at code 32 (T5 = 1, others 0), 27 C, 1.8 V ----
* the tree's gates and the p-well junction couple VDD into the taps; SENSE reaches VREF with a gain of about 15
alter vdd dc = 1.8
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 1.8
alter ve2 dc = 0.62
alter vb dc = 0.69
alter va dc = 0.68
alter vd dc = 1.2
alter @ve2[acmag] = 0
alter @vb[acmag] = 0
alter @vdd[acmag] = 1
option temp = 27
op
ac dec 10 100 10k
let g = 0
meas ac g find vdb(sense) at=1k
let const.vdd_sense_db = g
setplot const

* ---- trim law: VREF(a) of the core sizing run (tt, 27 C, ideal amplifier, Rd = 226 units), x = a - 0.88 ----
* quartic fit, largest residual 5 uV
let x = a27 - 0.88
let vlaw = 1.00006454 - 1.35213705*x + 1.48531288*x^2 - 1.73117412*x^3 + 2.20983586*x^4
let v32 = vlaw[32]
let stp = vector(64)*0
let ok = 1
let c = 1
while c lt 64
  let stp[c] = (vlaw[c] - vlaw[c-1])/v32*100
  if a27[c] ge a27[c-1]
    let ok = 0
  end
  if a27[c] lt 0.80
    let ok = 0
  end
  if a27[c] gt 0.95
    let ok = 0
  end
  let c = c + 1
end
let steps = stp[1,63]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let up_pct = (vlaw[63]/v32 - 1)*100
let down_pct = (1 - vlaw[0]/v32)*100

* tap pitch at 125 C (a is the same at every temperature: one unit resistor throughout)
let pitch = vector(63)
let c = 0
while c lt 63
  let pitch[c] = (aref[c] - aref[c+1])*vbe2hot
  let c = c + 1
end
let pitch_min = vecmin(pitch)
let leak_max = vecmax(abs(err))
let leak_ratio = leak_max/pitch_min
let fpole_min = vecmin(fpole)
let rsense_max = vecmax(rsense)
let a32 = a27[32]

echo
echo "code  a(27C)  VREF_law(V)  step(%)  law_error(%)  a(-40C)  R_SENSE(kOhm)  f_SENSE(kHz)  leak(uV)"
let c = 0
while c lt 64
  let p1 = a27[c]
  let p2 = vlaw[c]
  let p3 = stp[c]
  let p8 = (vlaw[c]/v32 - 1)*100 - (c - 32)*0.172
  let p4 = aref[c]
  let p5 = rsense[c]/1e3
  let p6 = fpole[c]/1e3
  let p7 = err[c]*1e6
  echo "$&c $&p1 $&p2 $&p3 $&p8 $&p4 $&p5 $&p6 $&p7"
  let c = c + 1
end
echo
echo "trim_taps: order_ok = $&ok"
if ok eq 1
  echo "trim_taps: a32 = $&a32"
  echo "trim_taps: step_max_pct = $&step_max"
  echo "trim_taps: step_min_pct = $&step_min"
  echo "trim_taps: up_pct = $&up_pct"
  echo "trim_taps: down_pct = $&down_pct"
else
  * a tap out of order or out of 0.80..0.95: the tree or the divider is wrong; no trim figure is given
  echo "trim_taps: no trim figure: a(c) is not monotonic in 0.80..0.95"
end
echo "trim_taps: sense_pole_min_hz = $&fpole_min"
echo "trim_taps: sense_r_max_ohm = $&rsense_max"
echo "trim_taps: leak_max_v = $&leak_max"
echo "trim_taps: tap_pitch_min_v = $&pitch_min"
echo "trim_taps: leak_over_pitch = $&leak_ratio"
echo "trim_taps: vdd_to_sense_1khz_db = $&vdd_sense_db"
.endc
.end
