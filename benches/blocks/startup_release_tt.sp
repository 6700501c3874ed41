* startup_release_tt: DC release point of the start-up, kit corner tt (tt fets, nominal passives), at 1.62 and 1.98 V and
* -40 and 125 C, with PG forced (loop open): core current at release and at re-kick as a share of nominal.
* Run from the repository root: ngspice -b benches/blocks/startup_release_tt.sp
.include build/kit/tt.spice
.include benches/blocks/startup_dut.sp
Vpg xdut.pg 0 dc 0
.include benches/blocks/startup_release_run.sp
.end
