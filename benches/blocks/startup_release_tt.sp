* startup_release_tt: DC release points of the start-up, PG forced, tt kit
* run: ngspice -b benches/blocks/startup_release_tt.sp
.include build/kit/tt.spice
.include benches/blocks/startup_dut.sp
Vpg xdut.pg 0 dc 0
.include benches/blocks/startup_release_run.sp
.end
