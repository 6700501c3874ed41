* startup_leak_ss: off-state currents of the released start-up, and VREF with and without it, at 1.98 V,
* 125 C, kit corner slow_cold (startup_leak_run.sp; the run without it is startup_leak_nostart_ss.sp).
* Run from the repository root: nseed=50 ngspice -b benches/blocks/startup_leak_ss.sp
.include build/kit/slow_cold.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
.control
set nsfile = benches/blocks/startup_leak_nostart_ss.sp
.endc
.include benches/blocks/startup_leak_run.sp
.end
