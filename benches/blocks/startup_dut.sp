* startup_dut: the whole IP as the start-up decks drive it (an include, after the kit header)
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
.param vdd=1.8
.include benches/include/dut.spice
* supply: ramp to vdd in tramp; brown-out at tbo to vbo, held tlow, 10 us edges (tbo = 1 s: none in a run)
.param tramp=10u tbo=1 vbo={vdd} tlow=1u
Vsup vsrc 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tbo} {vdd} {tbo+10u} {vbo} {tbo+10u+tlow} {vbo} {tbo+20u+tlow} {vdd})
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
* observer Xsu: a second start-up on copies of the IP's nodes (no load), own supply Vsu: i(Vsu) is its
* static current, the copies' currents what it puts into those nodes
Vsu vsu 0 dc {vdd}
Eapg spg 0 xdut.pg 0 1
Ea sa 0 xdut.xvref.a 0 1
Eref sref 0 vref 0 1
Eib sib 0 xdut.xvref.ib 0 1
Ed1 sd1 0 xdut.xvref.d1 0 1
Ed2 sd2 0 xdut.xvref.d2 0 1
Xsu vsu 0 spg sa sref sib sd1 sd2 vref_startup
