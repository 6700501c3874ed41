* one-point trim at 27 C, then VREF over -40..125 C
.csparam tcmax={tc_max_ppm}
.control
set num_threads=1
option temp=27
* vectors in the const plot outlive the analyses
setplot const
compose pw values 1 2 4 8 16 32
let nbad = 0
let code = 0
let vcode = 0
let bit = 32
let trial = 0
let b = 0
let vb = 0
let best = 0
let v27 = 0
let vmax = 0
let vmin = 0
let tc = 0
let tcok = 0
let vdc27 = 0
let vdn = vector(34)
let vsw = vector(34)
let k = 0
let nsw = 0
let a1 = 0
let a2 = 0
let ok1 = 0
let ok2 = 0
let tk = 0
let vup = 0
let upcode = -1
* binary search, MSB first: a bit stays set while VREF <= 1.000 V
while bit ge 1
  let trial = code + bit
  foreach k 0 1 2 3 4 5
    let b = floor(trial/pw[$k]) - 2*floor(trial/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  * a real start-up at each code; the mean over 90..100 us
  tran 0.2u 100u
  meas tran vt avg v(vref) from=90u to=100u
  meas tran vpp pp v(vref) from=90u to=100u
  meas tran it avg i(vsup) from=90u to=100u
  * right branch: settled, idd_lo..idd_hi, 1.0 V +-12% (trim span on top of +-6%)
  if (vt lt 0.88) or (vt gt 1.12) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
    let nbad = nbad + 1
    echo off-branch reading at code $&trial: vref $&vt pp $&vpp idd $&it
  end
  if vt le 1.0
    let code = trial
    let vcode = vt
  else
    let vup = vt
    let upcode = trial
  end
  let bit = floor(bit/2)
end
* every bit refused: code 0 itself was never read
if code eq 0
  foreach k 0 1 2 3 4 5
    alter vt$k dc = 0
  end
  tran 0.2u 100u
  meas tran vt avg v(vref) from=90u to=100u
  meas tran vpp pp v(vref) from=90u to=100u
  meas tran it avg i(vsup) from=90u to=100u
  if (vt lt 0.88) or (vt gt 1.12) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
    let nbad = nbad + 1
    echo off-branch reading at code 0: vref $&vt pp $&vpp idd $&it
  end
  let vcode = vt
end
* the nearer to 1.000 V of the code and the one above (read already when the last trial was refused)
let best = code
let v27 = vcode
if (code lt 63) and (upcode eq code + 1)
  if abs(vup - 1.0) lt abs(vcode - 1.0)
    let best = upcode
    let v27 = vup
  end
end
if (code lt 63) and (upcode ne code + 1)
  let trial = code + 1
  foreach k 0 1 2 3 4 5
    let b = floor(trial/pw[$k]) - 2*floor(trial/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  tran 0.2u 100u
  meas tran vt avg v(vref) from=90u to=100u
  meas tran vpp pp v(vref) from=90u to=100u
  meas tran it avg i(vsup) from=90u to=100u
  if (vt lt 0.88) or (vt gt 1.12) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
    let nbad = nbad + 1
    echo off-branch reading at code $&trial: vref $&vt pp $&vpp idd $&it
  end
  if abs(vt - 1.0) lt abs(vcode - 1.0)
    let best = trial
    let v27 = vt
  end
end
* the chosen code as the deck's tcode; reset keeps the run's mismatch, and a .dc straight after a
* transient was seen to start from a false solution
alterparam tcode = $&best
reset
if (v27 lt 0.94) or (v27 gt 1.06)
  let nbad = nbad + 1
  echo off-branch reading at the trimmed code $&best: vref $&v27
end
* box TC over the sweep and the 27 C reading, every point within 1.0 V +-6%
* two sweeps, down and then up in temperature. A DC sweep starts each point from the previous one's
* solution, and one point was seen to land on a false solution while its neighbours were right (mc at
* slow_cold, sample 4, 80 C: 0.249 V). Each temperature takes the up-sweep's reading where it is on the
* right branch and the down-sweep's where only that one is; where both are, they must agree within 0.1 mV.
dc temp 125 -40 -5
let k = 0
while k lt 34
  let vdn[k] = v(vref)[33 - k]
  let k = k + 1
end
dc temp -40 125 5
let vsw = v(vref)
let k = 0
let nsw = 0
while k lt 34
  let a1 = vsw[k]
  let a2 = vdn[k]
  let ok1 = (a1 gt 0.94) & (a1 lt 1.06)
  let ok2 = (a2 gt 0.94) & (a2 lt 1.06)
  if ok1 & ok2
    if abs(a1 - a2) gt 0.1m
      let nbad = nbad + 1
      echo the two temperature sweeps disagree at point $&k: $&a1 V up, $&a2 V down
    end
  end
  if (ok1 eq 0) & ok2
    let vsw[k] = a2
    let nsw = nsw + 1
    echo the up-sweep is off the right branch at point $&k ($&a1 V), taken from the down sweep: $&a2 V
  end
  let k = k + 1
end
* a point that both sweeps put off the right branch: a start-up from the supply ramp at that temperature
* decides (the transient is the part's own answer; a DC solution there may be the reference's false state)
let k = 0
while k lt 34
  let a1 = vsw[k]
  if (a1 lt 0.94) or (a1 gt 1.06)
    let tk = -40 + 5*k
    option temp=$&tk
    tran 0.2u 100u
    meas tran vtk avg v(vref) from=90u to=100u
    meas tran vpk pp v(vref) from=90u to=100u
    echo both sweeps are off the right branch at $&tk C ($&a1 V), a transient at $&tk C gives $&vtk V
    if (vtk gt 0.94) and (vtk lt 1.06) and (vpk lt 0.5m)
      let vsw[k] = vtk
      let nsw = nsw + 1
    end
  end
  let k = k + 1
end
let vmax = vecmax(vsw)
* the sweep must pass through the transient's VREF at 27 C (between its 25 and 30 C points)
let vdc27 = vsw[13] + (vsw[14] - vsw[13])*0.4
if abs(vdc27 - v27) gt 1m
  let nbad = nbad + 1
  echo the temperature sweep gives $&vdc27 V at 27 C against $&v27 V from the transient
end
let vmin = vecmin(vsw)
if (vmin lt 0.94) or (vmax gt 1.06)
  let nbad = nbad + 1
  echo off-branch reading in the temperature sweep: min $&vmin max $&vmax
end
if v27 gt vmax
  let vmax = v27
end
if v27 lt vmin
  let vmin = v27
end
let tc = (vmax - vmin)/(v27*165)*1e6
let tcok = tc le tcmax
echo trim code $&best, VREF at 27 C $&v27 V
* the table that make sim and scripts/plots.py read: the up-sweep as run, or, where a point was taken from
* the down-sweep, the merged readings under their own name
if nsw eq 0
  print v(vref)
else
  print vsw
end
if nbad eq 0
  echo code = $&best
  echo vref27_v = $&v27
  echo tc_ppm = $&tc
  echo tc_ok = $&tcok
else
  echo no figures: $&nbad readings off the right branch
end
.endc
