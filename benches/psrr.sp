* psrr: supply rejection at 1 kHz, the worst of the trimmed code and codes 0 and 63 (row psrr)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
.include $ROOT/benches/include/dut.spice
* high trim pins carry the ripple too, as CMOS outputs on VDD (dut.spice sets 0)
.param trim_ac=1
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
* PSRR at the trimmed code (binary search on .op points at the run's temperature, by the rule
* of tc: a bit stays set while VREF <= 1.000 V; within a code of the 27 C search, as the trimmed TC is
* under a step) and at codes 0 and 63 (review M3); the figure is the worst of the three.
* The high trim pins carry the supply's ripple.
* vectors that outlive an analysis live in the const plot, made before the first one
compose pw values 1 2 4 8 16 32
compose codes values 0 0 63
let nbad = 0
let code = 0
let bit = 32
let trial = 0
let b = 0
let vb = 0
let psrr = 200
let pc = 0
let ci = 0
let p = 0
let pm = 0
let vtr = 0
let vsel = 0
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
let vtr = vt
if (vt lt 0.94) or (vt gt 1.06) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
  let nbad = nbad + 1
  echo off-branch transient at code 32: vref $&vt pp $&vpp idd $&it
end
* the operating points that .ac linearises about must be the transient's branch (checked at code 32)
op
if (abs(v(vref) - vtr) gt 1m) or (-i(vsup) lt idd_lo) or (-i(vsup) gt idd_hi)
  let nbad = nbad + 1
  echo the .op at code 32 disagrees with the transient
end
* binary search, MSB first: a bit stays set while VREF <= 1.000 V
while bit ge 1
  let trial = code + bit
  foreach k 0 1 2 3 4 5
    let b = floor(trial/pw[$k]) - 2*floor(trial/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  op
  let vsel = v(vref)
  if (v(vref) lt 0.88) or (v(vref) gt 1.12) or (-i(vsup) lt idd_lo) or (-i(vsup) gt idd_hi)
  * the .op fell on a false solution of the DC equations: the part's own start-up at this code, a
  * transient of the supply ramp that must end on the right branch, decides the bit
  * (doc/notes/bench-psrr-op-false-solution.md)
    echo operating point at code $&trial off the right branch: the bit from a transient of the supply ramp
    tran 0.2u 100u
    meas tran vk avg v(vref) from=90u to=100u
    meas tran vkp pp v(vref) from=90u to=100u
    meas tran ik avg i(vsup) from=90u to=100u
    let vsel = vk
    if (vk lt 0.88) or (vk gt 1.12) or (vkp gt 0.5m) or (-ik lt idd_lo) or (-ik gt idd_hi)
      let nbad = nbad + 1
      echo off-branch transient at code $&trial
    end
  end
  if vsel le 1.0
    let code = trial
  end
  let bit = floor(bit/2)
end
let codes[0] = code
echo trimmed code $&code
* the code's high pins carry the ripple: AC magnitude 1 on each high pin, 0 on each low one
while ci lt 3
  let pc = codes[ci]
  foreach k 0 1 2 3 4 5
    let b = floor(pc/pw[$k]) - 2*floor(pc/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  op
  if (v(vref) lt 0.88) or (v(vref) gt 1.12) or (-i(vsup) lt idd_lo) or (-i(vsup) gt idd_hi)
    let nbad = nbad + 1
    echo off-branch operating point at code $&pc
  end
* the AC magnitudes after the .op, as doc/notes/bench-psrr-pin-ripple.md asks
  foreach k 0 1 2 3 4 5
    let b = floor(pc/pw[$k]) - 2*floor(pc/(2*pw[$k]))
    alter vt$k acmag = $&b
  end
  ac lin 1 1k 1k
  let p = -db(v(vref)/v(vsrc))
  let pm = real(p)
  echo code $&pc: PSRR $&pm dB
  if pm lt psrr
    let psrr = pm
  end
  let ci = ci + 1
end
* code 32, the code of the psrr_sweep bench (make plots), printed for its 1 kHz cross-check; not in the worst
foreach k 0 1 2 3 4 5
  let b = floor(32/pw[$k]) - 2*floor(32/(2*pw[$k]))
  let vb = b*vhigh
  alter vt$k dc = $&vb
end
op
if (v(vref) lt 0.88) or (v(vref) gt 1.12) or (-i(vsup) lt idd_lo) or (-i(vsup) gt idd_hi)
  let nbad = nbad + 1
  echo off-branch operating point at code 32
end
foreach k 0 1 2 3 4 5
  let b = floor(32/pw[$k]) - 2*floor(32/(2*pw[$k]))
  alter vt$k acmag = $&b
end
ac lin 1 1k 1k
let p = -db(v(vref)/v(vsrc))
let pm = real(p)
echo code 32 (not judged): PSRR $&pm dB
if nbad eq 0
  echo psrr_db = $&psrr
else
  echo no figure: $&nbad readings off the right branch
end
.endc
.end
