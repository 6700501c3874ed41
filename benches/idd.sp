* idd: supply current at code 32 (row idd)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
let idd = -it*1e6
if (vt gt 0.94) and (vt lt 1.06) and (vpp lt 0.5m) and (-it gt idd_lo) and (-it lt idd_hi)
  echo idd_ua = $&idd
else
  echo no figure: off the right branch: vref $&vt pp $&vpp idd $&idd uA
end
.endc
.end
