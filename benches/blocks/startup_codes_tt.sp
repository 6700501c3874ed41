* startup_codes_tt: injection into A after start, codes 0..63, tt kit
* run: ngspice -b benches/blocks/startup_codes_tt.sp
.include build/kit/tt.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_codes_run.sp
.end
