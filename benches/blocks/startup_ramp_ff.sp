* startup_ramp_ff: start-up from a 10 us ramp, fast_hot kit, 1.62 and 1.98 V, -40 and 125 C
* run: ngspice -b benches/blocks/startup_ramp_ff.sp
.include build/kit/fast_hot.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_ramp_run.sp
.end
