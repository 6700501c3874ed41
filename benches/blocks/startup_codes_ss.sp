* startup_codes_ss: the injection into A after start at trim codes 0..63 (startup_codes_run.sp), kit corner
* slow_cold (ss fets, high res and cap), 1.62 and 1.98 V, -40 and 27 C.
* Run from the repository root: ngspice -b benches/blocks/startup_codes_ss.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_codes_run.sp
.end
