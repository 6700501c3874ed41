* startup_leak_nostart_ss: the IP without its start-up, slow_cold kit (sourced by startup_leak_ss.sp)
.include build/kit/slow_cold.spice
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.subckt vref_startup VDD VSS PG A VREF IB D1 D2
.ends vref_startup
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
.param vdd=1.98
.include benches/include/dut.spice
Vsup vsrc 0 dc {vdd}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
* no start-up: the zero state is a valid .op; .nodeset steers it to the running one (the caller checks the branch)
.nodeset v(xdut.pg)=0.9 v(xdut.xvref.a)=0.45 v(xdut.xvref.sense)=0.45 v(xdut.xvref.b)=0.46 v(vref)=1.0
.end
