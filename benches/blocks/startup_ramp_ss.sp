* startup_ramp_ss: start-up of the whole IP from a 10 us supply ramp, kit corner slow_cold (ss fets, high res and cap), at 1.62 and
* 1.98 V and -40 and 125 C: release shares, kick current after start, static and off-state currents of the
* start-up, settling time. Run from the repository root: ngspice -b benches/blocks/startup_ramp_ss.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
.include benches/blocks/startup_ramp_run.sp
.end
