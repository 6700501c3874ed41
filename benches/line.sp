* line: line regulation over 1.62..1.98 V at code 32 (row line_stretch)
.include $ROOT/cells/goolev_vref.spice
.param vlow=1.62 vhigh_sup=1.98
Vsup vsrc 0 dc {vlow} pwl(0 0 10u {vlow})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.csparam vsup_lo={vlow}
.csparam vsup_hi={vhigh_sup}
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let nbad = 0
let vlo_c = 0
let vhi_c = 0
let line = 0
* the TRIM5 pin follows the supply it is tied to
alter vt5 dc = $&vsup_lo
tran 0.2u 100u
meas tran vlo avg v(vref) from=90u to=100u
let vlo_c = vlo
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
if (vlo lt 0.94) or (vlo gt 1.06) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
  let nbad = nbad + 1
end
alter vsup pwl = [ 0 0 10u $&vsup_hi ]
alter vsup dc = $&vsup_hi
alter vt5 dc = $&vsup_hi
tran 0.2u 100u
meas tran vhi avg v(vref) from=90u to=100u
let vhi_c = vhi
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
if (vhi lt 0.94) or (vhi gt 1.06) or (vpp gt 0.5m) or (-it lt idd_lo) or (-it gt idd_hi)
  let nbad = nbad + 1
end
let line = abs(vhi_c - vlo_c)/(vsup_hi - vsup_lo)*1e3
echo VREF $&vlo_c V at $&vsup_lo V, $&vhi_c V at $&vsup_hi V
if nbad eq 0
  echo line_mv_per_v = $&line
else
  echo no figure: $&nbad readings off the right branch
end
.endc
.end
