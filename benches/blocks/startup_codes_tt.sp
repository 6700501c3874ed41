* startup_codes_tt: the injection into A after start at trim codes 0..63 (startup_codes_run.sp), kit corner
* tt (tt fets, nominal passives), 1.62 and 1.98 V, -40 and 27 C.
* Run from the repository root: ngspice -b benches/blocks/startup_codes_tt.sp
.include build/kit/tt.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_codes_run.sp
.end
