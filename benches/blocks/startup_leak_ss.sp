* startup_leak_ss: released start-up's off-state currents and VREF shift, slow_cold kit, 1.98 V, 125 C
* run: nseed=50 ngspice -b benches/blocks/startup_leak_ss.sp
.include build/kit/slow_cold.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
.control
set nsfile = benches/blocks/startup_leak_nostart_ss.sp
.endc
.include benches/blocks/startup_leak_run.sp
.end
