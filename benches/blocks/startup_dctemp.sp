* startup_dctemp: VREF(T) with and without the released start-up, tt, 1.8 V, code 32
* run: ngspice -b benches/blocks/startup_dctemp.sp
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
* one .op a point at reltol 1e-6: at 1e-3 the .op and a .dc temp scatter VREF by up to 1 mV,
* a thousand times the effect sought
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
