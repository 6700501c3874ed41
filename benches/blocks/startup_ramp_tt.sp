* startup_ramp_tt: start-up from a 10 us ramp, tt kit, 1.62 and 1.98 V, -40 and 125 C
* run: ngspice -b benches/blocks/startup_ramp_tt.sp
.include build/kit/tt.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_ramp_run.sp
.end
