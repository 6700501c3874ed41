* startup_dctemp: does the released start-up move VREF? VREF at -40..125 C in 5 C steps at tt, 1.8 V,
* code 32, first with the start-up in place, then with it removed (startup_nostart.sp); prints the largest
* difference. Each point is its own .op with tight tolerances (reltol 1e-6): at the default reltol of 1e-3
* the loop's .op (and a .dc temp sweep) scatter VREF by up to 1 mV, a thousand times the effect sought. Every point of both runs must lie on the right
* branch (VREF within 1.0 V +-6%), else no figure. Run from the repository root:
* ngspice -b benches/blocks/startup_dctemp.sp
.include build/kit/tt.spice
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
.param vdd=1.8
.include benches/include/dut.spice
Vsup vsrc 0 dc {vdd}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
option reltol=1e-6 vntol=1e-10
let n = 34
let vw = vector(34)*0
let vn = vector(34)*0
let k = 0
while k < n
  let tk = -40 + 5*k
  option temp=$&tk
  op
  let vw[k] = v(vref)
  let k = k + 1
end
source benches/blocks/startup_nostart.sp
option reltol=1e-6 vntol=1e-10
let k = 0
while k < n
  let tk = -40 + 5*k
  option temp=$&tk
  op
  let vn[k] = v(vref)
  let k = k + 1
end
let ok = (vecmin(vw) gt 0.94) & (vecmax(vw) lt 1.06) & (vecmin(vn) gt 0.94) & (vecmax(vn) lt 1.06)
let dv = (vw - vn)*1e6
let dmax_uv = vecmax(abs(dv))
echo "temp_C  vref_with_V  vref_without_V  diff_uV"
let k = 0
while k < n
  let tk = -40 + 5*k
  let a = vw[k]
  let b = vn[k]
  let c = dv[k]
  echo "$&tk $&a $&b $&c"
  let k = k + 1
end
if ok
  echo dvref_max_uV = $&dmax_uv
else
  echo no figure: a point left the right branch
end
.endc
.end
