* mc: start at -40 C and trimmed TC of one mismatch sample (rows mc_start, mc_tc_yield)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.control
set num_threads=1
tran 0.2u 100u
meas tran vs avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran is avg i(vsup) from=90u to=100u
let started = (vs gt 0.94) & (vs lt 1.06) & (vpp lt 0.5m) & (-is gt idd_lo) & (-is lt idd_hi)
echo started = $&started
.endc
.include $ROOT/benches/include/trimmed_tc.spice
.end
