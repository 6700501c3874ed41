* startup_codes_ss: injection into A after start, codes 0..63, slow_cold kit
* run: ngspice -b benches/blocks/startup_codes_ss.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_codes_run.sp
.end
