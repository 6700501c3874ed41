* startup_release_code_ss: the DC release points of startup_release_ss.sp (slow_cold kit, PG forced, loop
* open) at the trim code given in the environment, where the injection's threshold, fixed in volts, lies
* closest to the running point (code 0, VREF about 5% low, at -40 C) or farthest (code 63, at 125 C).
* Run from the repository root: tcode=0 ngspice -b benches/blocks/startup_release_code_ss.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
Vpg xdut.pg 0 dc 0
.control
setcs tc = $tcode
alterparam tcode=$tc
echo "trim code $tc"
.endc
.include benches/blocks/startup_release_run.sp
.end
