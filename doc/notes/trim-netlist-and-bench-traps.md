# Trim cell and bench: three traps met while building them

1. Tap nodes named like the trim pins. What failed: the first netlist named the taps t0..t63. The
   trim pins read 0.2 to 1.36 V through their 1 kOhm resistors instead of 0 or VDD, and the taps were
   wrong. Cause: SPICE names are case-insensitive, so tap t0 was the port T0 (and t1..t5 the other
   pins), and the divider was shorted to the trim pins. Fix: the taps are tp[63:0] and the complements
   T0_N..T5_N. No internal net shares a name with a port.

2. `.if` around `.include` in ngspice. What failed: a bench that chose the corner with
   `.param corner=...` and `.if (corner == 1) .include build/kit/slow_cold.spice ...` stopped with
   "Mismatch: 15 formal but 16 actual params" on every kit MOS instance. Cause: the kit's subckt
   parameters are not read right when the include sits inside `.if` (ngspice 45 as installed). Fix: the
   corner is a single `.include build/kit/<corner>.spice` line. Other corners are run by editing that
   line, for example `sed 's#build/kit/tt.spice#build/kit/slow_cold.spice#' benches/blocks/trim_taps.sp |
   ngspice -b`. The bench sets temperature and supply for each analysis itself.

3. The kit's deep n-well diode on a high-impedance node. What failed: with the p-well junction written as
   `sky130_fd_pr__model__parasitic__diode_pw2dn` on tp[32], the operating point put a divider node at
   0.06 V instead of 0.66 V, with 20 uA flowing out of nowhere. The same diode straight across a voltage
   source looked right. Cause: the kit's model gives it rs = 9e-10 Ohm. Divided by an area of hundreds,
   that is a series resistance near 1e-12 Ohm, so the matrix is ill-conditioned and the solution is
   garbage. Fix: the cell's estimate is a plain `D` with the kit's pw2dn parameters (js, jsw, n, eg,
   xti, tt capacitances) and no rs. It gives 0.45 nA at 125 C for 600 um2, as the kit's subckt does on a
   voltage source, and leaves the divider right.
