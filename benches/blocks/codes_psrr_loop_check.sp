* codes_psrr_loop_check: codes_psrr_loop.sp's figure lines on known answers
* run: ngspice -b benches/blocks/codes_psrr_loop_check.sp (no kit)
.param g1=1m r1=10k c1=6p g2=10u ro=1meg co=4p ry=1meg cy=6p
Ry y 0 {ry}
Cy y 0 {cy}
G1 0 m y 0 {g1}
R1 m 0 {r1}
C1 m 0 {c1}
G2 x 0 m 0 {g2}
Ro x 0 {ro}
Co x 0 {co}
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0
Vsup vsrc 0 dc 0 ac 1
Rdt vsrc vref 99k
Rdb vref 0 1k
.control
set num_threads=1
let pr = 0
ac lin 1 1k 1k
let pr = -db(v(vref)/v(vsrc))
alter vsup ac = 0
alter vi ac = 1
ac dec 20 1 100meg
let v1 = v(x)
let i1 = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 100meg
* the lines of codes_psrr_loop.sp (x = pga, y = pgb)
let tl = -1/(1 - 1/(2*(ac2.i1*v(x) - ac2.v1*i(vi)) + ac2.v1 + i(vi)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fux when tdb=0 fall=1
meas ac phu find tph at=fux
let pm = 180 + phu
* known: T = g1 R1 g2 (Ro || Ry) / ((1 + s R1 C1)(1 + s (Ro || Ry)(Co + Cy))), PM 63.37 deg at 1.406 MHz
* (numpy, 4e6 points, 10 kHz..100 MHz); divider 1:100, 40.00 dB
let pm_err = abs(pm - 63.373)
let psrr_err = abs(pr - 40.0)
echo pm_deg = $&pm expected 63.373, error $&pm_err
echo psrr_db = $&pr expected 40.000, error $&psrr_err
if (pm_err lt 0.1) & (psrr_err lt 0.01)
  echo check passed
else
  echo check FAILED
end
.endc
.end
