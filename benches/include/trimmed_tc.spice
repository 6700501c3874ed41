* benches/include/trimmed_tc.spice: one-point trim at 27 C, then VREF over -40..125 C (included by the
* tc and mc decks, after include/dut.spice).
* Trim: a binary search on VREF at 27 C, MSB first: a bit stays set while VREF at the trial code is at
* or below 1.000 V; then the code or the one above it, whichever is nearer 1.000 V. Each VREF is the
* mean over 90..100 us of a transient from a 10 us supply ramp (a real start-up at each code), and
* counts only on the right branch: settled (peak-to-peak under 0.5 mV), the supply current within
* idd_lo..idd_hi, and VREF within 1.0 V +-12% for a trial code (the trim's +-5.5% on top of the +-6%
* window of the untrimmed part) and +-6% for the chosen one. Any reading off the right branch voids the
* figures.
* Box TC: (max - min) of VREF over a .dc temp -40..125 C sweep and VREF at 27 C, divided by VREF at
* 27 C and 165 C; every swept point must lie within 1.0 V +-6% too, and the sweep must pass within 1 mV
* of the transient's VREF at 27 C.
* (Vectors that outlive an analysis are made before the first one, in ngspice's const plot.)
.csparam tcmax={tc_max_ppm}
.control
set num_threads=1
option temp=27
* back to the const plot, so that the vectors below outlive the analyses (a deck may have run some)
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
while bit ge 1
  let trial = code + bit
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
  if vt le 1.0
    let code = trial
    let vcode = vt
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
  let vcode = vt
end
* the code one above the search's result, where there is one: the nearer of the two to 1.000 V
let best = code
if code lt 63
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
  end
end
* the trimmed part: the chosen code becomes the deck's tcode (alterparam, then reset, which reloads the
* circuit and keeps the run's mismatch), VREF at 27 C once more, then the temperature sweep, after one more
* reset (a .dc right after a transient in the same circuit was seen to start from a false solution)
alterparam tcode = $&best
reset
* a reset reloads the deck's own temperature (the corner's): back to 27 C
option temp=27
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
let v27 = vt
if (vt lt 0.94) or (vt gt 1.06) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
  let nbad = nbad + 1
  echo off-branch reading at the trimmed code $&best: vref $&vt pp $&vpp idd $&it
end
reset
dc temp -40 125 5
let vmax = vecmax(v(vref))
* the sweep must pass through the transient's VREF at 27 C (between its 25 and 30 C points)
let vdc27 = v(vref)[13] + (v(vref)[14] - v(vref)[13])*0.4
if abs(vdc27 - v27) gt 1m
  let nbad = nbad + 1
  echo the temperature sweep gives $&vdc27 V at 27 C against $&v27 V from the transient
end
let vmin = vecmin(v(vref))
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
print v(vref)
if nbad eq 0
  echo code = $&best
  echo vref27_v = $&v27
  echo tc_ppm = $&tc
  echo tc_ok = $&tcok
else
  echo no figures: $&nbad readings off the right branch
end
.endc
