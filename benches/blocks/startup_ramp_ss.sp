* startup_ramp_ss: start-up from a 10 us ramp, slow_cold kit, 1.62 and 1.98 V, -40 and 125 C
* run: ngspice -b benches/blocks/startup_ramp_ss.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_ramp_run.sp
.end
