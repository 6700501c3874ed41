* startup_release_ff: DC release points of the start-up, PG forced, fast_hot kit
* run: ngspice -b benches/blocks/startup_release_ff.sp
.include build/kit/fast_hot.spice
.include benches/blocks/startup_dut.sp
Vpg xdut.pg 0 dc 0
.include benches/blocks/startup_release_run.sp
.end
