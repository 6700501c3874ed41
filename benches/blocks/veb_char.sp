* veb_char: VEB(T) of the two pnp_05v5 candidates at the planned currents, -40..125 C, tt (block bench,
* plain ngspice; run by `make veb`, fitted by scripts/veb_fit.py). Each device is forced by an ideal
* emitter current, base and collector at ground, as in the core.
*   e1: W3p40L3p40 at 1 uA (Q1: the PTAT part of the leg current is 0.9..1.1 uA)
*   e2: W0p68L0p68 at 1 uA (the rejected candidate, same current)
*   e3: W3p40L3p40 at 2 uA (Q3: fed by M3 = 2u)
*   e8: eight W3p40L3p40 at 8 uA (Q2: 1 uA each)
.include build/kit/tt.spice
I1 0 e1 1u
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
I2 0 e2 1u
XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1
I3 0 e3 2u
XQ3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
I8 0 e8 8u
XQ8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
.control
set num_threads=1
dc temp -40 125 5
wrdata build/veb_char.txt v(e1) v(e2) v(e3) v(e8)
.endc
.end
