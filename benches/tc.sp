* tc: trimmed VREF over -40..125 C and box TC (rows tc_*, vref_typ, vref_corners)
.include $ROOT/cells/goolev_vref.spice
.param tc_max_ppm=35
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
.include $ROOT/benches/include/trimmed_tc.spice
.end
