* loop: phase and gain margin, Tian's method at the amplifier's output (rows loop_pm, loop_gm)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 pga pgb goolev_vref_open
* Vi joins PGA and PGB: the closed reference at DC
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
* the .op that .ac linearises about must be the transient's branch
let ok = ok & (abs(vop - vtr) lt 1m) & (-iop gt idd_lo) & (-iop lt idd_hi)
* negative feedback: over 20 dB, phase within 45 deg of 0 at 1 Hz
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
