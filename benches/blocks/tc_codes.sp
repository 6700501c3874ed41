* tc_codes: box TC and VREF at 27 C of chosen trim codes, tt, 1.8 V (make tc-codes; review R1, R4)
.include build/kit/tt.spice
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
.param vdd=1.8
.option reltol=1e-5 vntol=1e-7 abstol=1e-13
.temp 27
Vsup vsrc 0 dc {vdd}
.include benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
compose pw values 1 2 4 8 16 32
let b = 0
let vb = 0
let v27 = 0
let vmax = 0
let vmin = 0
let tc = 0
let ok = 0
echo code   vref27_V   tc_ppm_per_C   right_branch
foreach code 0 8 16 20 24 26 28 30 32 34 36 38 40 44 48 56 63
  foreach k 0 1 2 3 4 5
    let b = floor($code/pw[$k]) - 2*floor($code/(2*pw[$k]))
    let vb = b*vhigh
    alter vt$k dc = $&vb
  end
  option temp=27
  op
  let v27 = v(vref)
  dc temp -40 125 5
  let vmax = vecmax(v(vref))
  let vmin = vecmin(v(vref))
* +-12%: the trim's +-5.5% on top of the untrimmed +-6%
  let ok = (vmin gt 0.88) & (vmax lt 1.12)
  if v27 gt vmax
    let vmax = v27
  end
  if v27 lt vmin
    let vmin = v27
  end
  let tc = (vmax - vmin)/(v27*165)*1e6
  echo $code $&v27 $&tc $&ok
end
.endc
.end
