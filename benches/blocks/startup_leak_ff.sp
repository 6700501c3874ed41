* startup_leak_ff: released start-up's off-state currents and VREF shift, fast_hot kit, 1.98 V, 125 C
* run: nseed=50 ngspice -b benches/blocks/startup_leak_ff.sp
.include build/kit/fast_hot.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
.control
set nsfile = benches/blocks/startup_leak_nostart_ff.sp
.endc
.include benches/blocks/startup_leak_run.sp
.end
