# Start-up: release on a bare threshold

**What failed.** In the first cut, a long-L PMOS in triode pulled X up, and MNS2, with its gate on A,
pulled X down once the core ran. At tt above 100 C, X rose again and the kick came back on, dragging VREF
up to 1.18 V at 125 C. The release point was a device threshold against a triode current, so it did not
track the core (design review R7).

**Cause.** VA falls by about 1.8 mV/K (0.80 V at -40 C, 0.49 V at 125 C). MNS2's pull-down against the
triode current changed at a different rate with temperature and corner, so the balance point drifted
from its design value to beyond the running point.

**Fix.** The release is now a comparator, VREF = 2 R4 I against VA + n VT ln 24, built from a weak-inversion
NMOS pair (48 : 1) with mirrored outputs. Both sides follow the core: R4 is a unit matched to R2, and VA is
Q1's VEB. The DC release falls at 0.65..0.93 of the nominal current over {tt, ss, ff} x {1.62, 1.98 V} x
{-40, 125 C} (`benches/blocks/startup_release_*.sp`).
