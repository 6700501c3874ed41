* amp_loop_check: amp_loop.sp's loop-gain lines on a known return ratio
* run: ngspice -b benches/blocks/amp_loop_check.sp (no kit)
.param g1=1m r1=100k c1=1p g2=1m ro=1meg co=1p ry=2meg cy=5p
Ry y 0 {ry}
Cy y 0 {cy}
G1 0 m y 0 {g1}
R1 m 0 {r1}
C1 m 0 {c1}
G2 x 0 m 0 {g2}
Ro x 0 {ro}
Co x 0 {co}
Vi y x dc 0 ac 1
Ii 0 x dc 0 ac 0
.control
ac dec 20 1k 1g
alter vi acmag=0
alter ii acmag=1
ac dec 20 1k 1g
* the lines of amp_loop.sp (x = pga, y = pgb)
let tv = -ac1.v(x)/ac1.v(y)
let ti = -(1 + ac2.i(vi))/ac2.i(vi)
let tl = (tv*ti - 1)/(tv + ti + 2)
* the known return ratio, T = g1 Z1 g2 (Zo || Zy)
let s = 2*pi*real(ac1.frequency)*j(1)
let zo = 1/(1/1meg + s*1p)
let zy = 1/(1/2meg + s*5p)
let z1 = 1/(1/100k + s*1p)
let tk = 1m*z1*1m*zo*zy/(zo + zy)
let err = mag(tl/tk - 1)
let loop_formula_err = vecmax(err)
* the same formula with the two runs swapped must be far off
let tv2 = -ac2.v(x)/ac2.v(y)
let ti2 = -(1 + ac1.i(vi))/ac1.i(vi)
let tl2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let swapped_err = vecmax(mag(tl2/tk - 1))
echo loop_formula_err = $&loop_formula_err
echo swapped_runs_err = $&swapped_err
.endc
.end
