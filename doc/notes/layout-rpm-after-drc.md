# Layout: the unit resistors extracted as generic poly (RPM missing from the GDS)

**What failed.** The first LVS of the drawn vref_core (`signoff extract signoff/vref_core.toml vref_core`)
found `res_generic_po: 38 in the layout, 0 in the schematic` and only part of the res_high_po units. In
every row of 92 units, the 19 at the left end extracted as res_high_po_1p41 and the other 73 as
res_generic_po. The GDS held the resistor implant RPM (86/20) over only the first 35.8 um of each row cell;
a second `gds write` in the same Magic session wrote no RPM at all.

**Cause.** Magic derives RPM in its GDS output from the resistor poly by a `bloat-all` operation, which
marks the tiles it has visited. The interactive DRC, on by default in a batch session, runs the same CIF
rules (rpm_generate) while the script draws, and leaves the marks behind. The next `gds write` then skips
the marked tiles. Without RPM, Magic's GDS input reads the poly as generic poly resistor. Magic's own DRC,
which works on its internal layers, does not see this.

**Fix.** `layout/vref_core.tcl` turns the DRC off (`drc off`) before it draws anything and writes the GDS
exactly once; the optional Magic DRC of the script (`LAYOUT_DRC=1`) runs after the write. RPM then covers
each row cell whole, and LVS finds every unit as res_high_po_1p41.
