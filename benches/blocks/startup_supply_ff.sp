* startup_supply_ff: supply ramps of 1 us..10 ms and brown-outs (startup_supply_run.sp), kit corner fast_hot, 125 C.
* Run from the repository root: su_part=1 ngspice -b benches/blocks/startup_supply_ff.sp (ramps),
* su_part=2 (brown-outs).
.include build/kit/fast_hot.spice
.include benches/blocks/startup_dut.sp
.control
set su_temp = 125
.endc
.include benches/blocks/startup_supply_run.sp
.end
