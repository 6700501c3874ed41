* startup_leak_ff: off-state currents of the released start-up, and VREF with and without it, at 1.98 V,
* 125 C, kit corner fast_hot (startup_leak_run.sp; the run without it is startup_leak_nostart_ff.sp).
* Run from the repository root: nseed=50 ngspice -b benches/blocks/startup_leak_ff.sp
.include build/kit/fast_hot.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
.control
set nsfile = benches/blocks/startup_leak_nostart_ff.sp
.endc
.include benches/blocks/startup_leak_run.sp
.end
