# Layout: the PG label landed off the bank's gate line

**What failed.** LVS reported "in the layout, port PG lacks 5 pfet_01v8 gate": the extracted gate net of
the PMOS bank had no name, and the PG label sat on a net of its own.

**Cause.** In `layout/vref_core.tcl` the quad section reused the variable that holds the bank's gate-line
offset (`yg`) for the input pair's gate strips, so the PG label, drawn at the end, was placed at the
bank's centre plus the last value the quad gave that variable, on a piece of metal that touched nothing.

**Fix.** The quad keeps its own variable (`ygq`); the label sits on the bank's gate line, and LVS matched
all 13 ports.
