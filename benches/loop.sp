* loop: phase and gain margin of the reference loop, broken at the error amplifier's output (rows loop_pm,
* loop_gm). The top cell's open form goolev_vref_open has the gate line split into PGA (driven by the
* amplifier) and PGB (the PMOS bank and the start-up); Vi joins them, so the circuit is the closed
* reference at DC. Tian's method: two .ac runs, a voltage injected by Vi, then a current by Ii, give the
* loop gain T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), v = v(pga), i = i(Vi) of each run.
* The operating point is checked first: a transient from a 10 us ramp reaches the right branch (VREF
* within 1.0 V +-6%, settled, supply current within idd_lo..idd_hi) and the .op agrees with it within 1 mV;
* and T must be a negative-feedback loop gain (over 20 dB, phase within 45 deg of 0 at 1 Hz).
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 pga pgb goolev_vref_open
Vi pga pgb dc 0 ac 1
Ii 0 pga dc 0 ac 0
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
ac dec 20 1 100meg
let v1 = v(pga)
let i1 = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 100meg
let tl = -1/(1 - 1/(2*(ac1.i1*v(pga) - ac1.v1*i(vi)) + ac1.v1 + i(vi)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac f180 when tph=-180 fall=1
meas ac t180 find tdb at=f180
let pm = 180 + phu
let gm = -t180
let ok = (vtr gt 0.94) & (vtr lt 1.06) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
let ok = ok & (abs(vop - vtr) lt 1m) & (-iop gt idd_lo) & (-iop lt idd_hi)
let ok = ok & (tdb[0] gt 20) & (abs(tph[0]) lt 45)
let fuk = fu/1e3
let t1hz = tdb[0]
echo loop gain at 1 Hz $&t1hz dB, unity-gain frequency $&fuk kHz
if ok
  echo pm_deg = $&pm
  echo gm_db = $&gm
else
  echo no figures: off the right branch or not a negative-feedback loop
end
.endc
.end
