* trim: VREF of all 64 codes at 27 C (rows trim_up, trim_down, trim_step)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let nbad = 0
let vtr = 0
compose pw values 1 2 4 8 16 32
let vc = vector(64)
let c = 0
let b = 0
let vb = 0
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
if (vt lt 0.94) or (vt gt 1.06) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
  let nbad = nbad + 1
  echo off-branch transient at code 32: vref $&vt pp $&vpp idd $&it
end
let vtr = vt
while c lt 64
  foreach k 0 1 2 3 4 5
    let b = floor(c/pw[$k]) - 2*floor(c/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  op
  let vc[c] = v(vref)
* +-12%: the trim's +-5.5% on top of the untrimmed part's +-6%
  if (v(vref) lt 0.88) or (v(vref) gt 1.12) or (-i(vsup) lt idd_lo) or (-i(vsup) gt idd_hi)
    let nbad = nbad + 1
    echo off-branch operating point at code $&c
  end
  let c = c + 1
end
let v32op = vc[32]
if abs(v32op - vtr) gt 1m
  let nbad = nbad + 1
  echo the .op at code 32 ($&v32op) disagrees with the transient ($&vtr)
end
let v32 = vc[32]
let up = (vc[63] - v32)/v32*100
let down = (v32 - vc[0])/v32*100
let steps = abs(vc[1,63] - vc[0,62])/v32*100
let maxstep = vecmax(steps)
let minstep = vecmin(steps)
echo VREF of codes 0..63:
print vc
echo smallest step $&minstep %
if nbad eq 0
  echo up_pct = $&up
  echo down_pct = $&down
  echo max_step_pct = $&maxstep
else
  echo no figures: $&nbad readings off the right branch
end
.endc
.end
