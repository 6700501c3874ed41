* startup_supply_ff: supply ramps of 1 us..10 ms and brown-outs, fast_hot kit, 125 C
* run: su_part=1 ngspice -b benches/blocks/startup_supply_ff.sp (ramps), su_part=2 (brown-outs)
.include build/kit/fast_hot.spice
.include benches/blocks/startup_dut.sp
.control
set su_temp = 125
.endc
.include benches/blocks/startup_supply_run.sp
.end
