* startup_ramp_ff: start-up of the whole IP from a 10 us supply ramp, kit corner fast_hot (ff fets, low res and cap), at 1.62 and
* 1.98 V and -40 and 125 C: release shares, kick current after start, static and off-state currents of the
* start-up, settling time. Run from the repository root: ngspice -b benches/blocks/startup_ramp_ff.sp
.include build/kit/fast_hot.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_ramp_run.sp
.end
