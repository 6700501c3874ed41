# Layout: LVS found floating resistor units in partly filled rows

**What failed.** After the implant fix, LVS still found 37 res_high_po groups against 8 in the schematic
and 84 unmatched nets, each with a single resistor end (for example net@(169.255,152.91)).

**Cause.** The last row of R2a/R2b (36 + 36 units, after two rows of 45 + 45) and the row of R1 with the M5
string (20 + 45) fill fewer than the 90 columns between the end dummies. The unused columns were left as
units with both ends open, which LVS counts as devices of their own.

**Fix.** Every unused column is a dummy: li across the heads of the unused units on each side joins them
to the end dummy's li strip, which shorts each unit and ties it to VSS. LVS drops shorted dummies, and
the layout matched: 789 devices and 13 ports.
