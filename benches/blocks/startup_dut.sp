* startup_dut: the whole IP as the start-up benches drive it (an include, not a deck: each deck includes its
* kit header first, then this file). The six cells from build/netlist, the top cell, the project's fixture
* (benches/include/dut.spice: supply through 1 Ohm, 10 pF on VREF, trim code 32 behind 1 kOhm) and a supply
* that ramps from 0 to vdd in 10 us (its dc value serves the .op).
* Xsu is a second vref_startup, an observer: its PG, A, VREF, IB, D1 and D2 are copies (E sources, no load on
* the IP) of the IP's nodes and it has its own supply Vsu, so i(Vsu) is the start-up's static current and the
* currents into the copies are what the start-up puts into those nodes at the IP's own operating point.
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
.param vdd=1.8
.include benches/include/dut.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
Vsu vsu 0 dc {vdd}
Eapg spg 0 xdut.pg 0 1
Ea sa 0 xdut.xvref.a 0 1
Eref sref 0 vref 0 1
Eib sib 0 xdut.xvref.ib 0 1
Ed1 sd1 0 xdut.xvref.d1 0 1
Ed2 sd2 0 xdut.xvref.d2 0 1
Xsu vsu 0 spg sa sref sib sd1 sd2 vref_startup
