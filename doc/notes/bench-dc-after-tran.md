# A temperature sweep that followed transients started on a false solution

What failed: in the tc bench (schematic, tt, harness run of the bench deck in plain ngspice), the trim
search's transients all read VREF near 0.996 V, but the `.dc temp -40 125 5` that followed them in the
same run gave 1.43 V at -40 C and 1.34 V at 27 C, with a supply current of 24 uA: a point the circuit
does not reach from a supply ramp. The bench's right-branch checks refused the sweep, so no figure was
printed.

Cause: ngspice started the sweep's first operating point from the state that the transients left, and
converged to a false solution. The same sweep run on a freshly loaded circuit lands on the right branch.

Fix: the bench sets the chosen code as a parameter (`alterparam tcode`), reloads the circuit (`reset`,
which keeps the run's mismatch), reads VREF at 27 C from a transient, reloads once more, then sweeps.
The sweep must also pass within 1 mV of the transient's VREF at 27 C, or the figures are void; this
check stays, so a sweep on a false solution can never give a TC.

A second trap met on the same path: `reset` reloads the deck's own temperature. At slow_cold the
transient after the reset ran at the corner's -40 C, not at 27 C, and read VREF 1.1 mV off the sweep's
27 C point, so the check above voided the figures. The bench sets `option temp=27` again after the reset.
