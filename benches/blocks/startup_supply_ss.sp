* startup_supply_ss: supply ramps of 1 us..10 ms and brown-outs, slow_cold kit, -40 C
* run: su_part=1 ngspice -b benches/blocks/startup_supply_ss.sp (ramps), su_part=2 (brown-outs)
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
.control
set su_temp = -40
.endc
.include benches/blocks/startup_supply_run.sp
.end
