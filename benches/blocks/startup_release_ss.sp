* startup_release_ss: DC release points of the start-up, PG forced, slow_cold kit
* run: ngspice -b benches/blocks/startup_release_ss.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
Vpg xdut.pg 0 dc 0
.include benches/blocks/startup_release_run.sp
.end
