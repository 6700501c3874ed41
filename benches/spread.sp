* spread: untrimmed VREF at 27 C, code 32, one mismatch sample (row spread)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
tran 0.2u 100u
meas tran v32 avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
if (v32 gt 0.94) and (v32 lt 1.06) and (vpp lt 0.5m) and (-it gt idd_lo) and (-it lt idd_hi)
  echo vref_v = $&v32
else
  echo no figure: off the right branch: vref $&v32 pp $&vpp idd $&it
end
.endc
.end
