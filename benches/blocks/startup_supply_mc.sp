* startup_supply_mc: slow supply ramps (1 ms, 10 ms) over mismatch seeds, slow_cold kit, -40 C
* run: su_part=3 sr_s1=7 sr_s2=19 sr_s3=23 sr_s4=41 ngspice -b benches/blocks/startup_supply_mc.sp
.include build/kit/slow_cold.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
.control
set su_temp = -40
.endc
.include benches/blocks/startup_supply_run.sp
.end
