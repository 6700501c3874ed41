# Layout: via1 and via2 narrower than the minimum by one grid step

**What failed.** Magic's full DRC of the first drawn vref_core reported 143 errors "Via1 width < 0.26
(via.1a + 2 * via.4a)" and "via2 width < 0.28", each a sliver one internal unit (5 nm) tall, at the
resistor heads and at the bus vias.

**Cause.** The drawing helper rounded each edge of a square to the 5 nm grid on its own. A via centred
at, say, y = 107.3175 um with a half side of 0.13 um got its edges at 107.19 and 107.445 after rounding,
a 0.255 um via.

**Fix.** The helpers put the centre on the grid first and add the half widths, which are whole multiples
of 5 nm (`SQ`, `HW`, `VW` in `layout/vref_core.tcl`). Magic's DRC then found no error.
