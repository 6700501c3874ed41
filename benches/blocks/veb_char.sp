* veb_char: VEB(T) of the pnp candidates at the planned currents, tt (make veb; fit scripts/veb_fit.py)
.include build/kit/tt.spice
* Q1: W3p40 at 1 uA (the PTAT part of the leg, 0.9..1.1 uA)
I1 0 e1 1u
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
* W0p68, the rejected candidate, 1 uA
I2 0 e2 1u
XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1
* Q3: W3p40 at 2 uA (M3 = 2u)
I3 0 e3 2u
XQ3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
* Q2: eight W3p40 at 8 uA
I8 0 e8 8u
XQ8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
.control
set num_threads=1
dc temp -40 125 5
wrdata build/veb_char.txt v(e1) v(e2) v(e3) v(e8)
.endc
.end
