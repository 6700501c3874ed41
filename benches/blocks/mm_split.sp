* mm_split: one mismatch sample with chosen device groups' mismatch on (make mm-split)
* included by the decks scripts/mm_split.py writes: switched kit, seed, sw_<group>, switched cells
* the mc bench's trim and TC, with an .op at 27 C in place of each transient start-up
.include cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd}
.include benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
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
let vt = 0
let it = 0
let v32 = 0
let vos = 0
let v27 = 0
let vmax = 0
let vmin = 0
let vdc27 = 0
let tc = 0
let slope = 0
option temp=27
* untrimmed: code 32 (the deck's default tcode)
op
let v32 = v(vref)
let vos = v(xdut.xvref.a) - v(xdut.xvref.sense)
let it = i(vsup)
if (v32 lt 0.94) or (v32 gt 1.06) or (-it lt idd_lo) or (-it gt idd_hi)
  let nbad = nbad + 1
  echo off-branch reading at code 32: vref $&v32 idd $&it
end
while bit ge 1
  let trial = code + bit
  foreach k 0 1 2 3 4 5
    let b = floor(trial/pw[$k]) - 2*floor(trial/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  op
  let vt = v(vref)
  let it = i(vsup)
  if (vt lt 0.88) or (vt gt 1.12) or (-it lt idd_lo) or (-it gt idd_hi)
    let nbad = nbad + 1
    echo off-branch reading at code $&trial: vref $&vt idd $&it
  end
  if vt le 1.0
    let code = trial
    let vcode = vt
  end
  let bit = floor(bit/2)
end
if code eq 0
  foreach k 0 1 2 3 4 5
    alter vt$k dc = 0
  end
  op
  let vcode = v(vref)
end
let best = code
if code lt 63
  let trial = code + 1
  foreach k 0 1 2 3 4 5
    let b = floor(trial/pw[$k]) - 2*floor(trial/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  op
  let vt = v(vref)
  let it = i(vsup)
  if (vt lt 0.88) or (vt gt 1.12) or (-it lt idd_lo) or (-it gt idd_hi)
    let nbad = nbad + 1
    echo off-branch reading at code $&trial: vref $&vt idd $&it
  end
  if abs(vt - 1.0) lt abs(vcode - 1.0)
    let best = trial
  end
end
* the chosen code
foreach k 0 1 2 3 4 5
  let b = floor(best/pw[$k]) - 2*floor(best/(2*pw[$k]))
  let vb = b*vhigh
  alter vt$k dc = $&vb
end
op
let v27 = v(vref)
let it = i(vsup)
if (v27 lt 0.94) or (v27 gt 1.06) or (-it lt idd_lo) or (-it gt idd_hi)
  let nbad = nbad + 1
  echo off-branch reading at the chosen code $&best: vref $&v27 idd $&it
end
dc temp -40 125 5
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vdc27 = v(vref)[13] + (v(vref)[14] - v(vref)[13])*0.4
if abs(vdc27 - v27) gt 1m
  let nbad = nbad + 1
  echo the temperature sweep gives $&vdc27 V at 27 C against $&v27 V from the .op
end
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
* signed end-point slope: adds by source where the box TC does not
let slope = (v(vref)[33] - v(vref)[0])/(v27*165)*1e6
echo mmsplit v32 $&v32 vos $&vos code $&best v27 $&v27 tc_ppm $&tc slope_ppm $&slope nbad $&nbad
.endc
.end
