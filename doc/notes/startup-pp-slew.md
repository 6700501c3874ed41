# Start-up: at trim code 0 the loop collapsed once, and the start-up's own mirror was too slow to catch it

**What failed.** The start-up with a strong PG kick (MNK W=1 L=2) and its PMOS mirror as in the cell
before it (MNP Ib/4 into MPP, copies W=2 L=8) met the start-up row at code 32 (22.8..33.4 us, sign-off
bench, schematic), but with the trim pins at code 0 the sign-off start-up deck (work-folder copy, plain
ngspice) gave 44.4 us at slow_cold 1.98 V: the core overshot to 1.7 times nominal, MP5 then pulled PG from
0.35 to 0.74 V in about 1 us (16.8 uA), the core fell to about 0.2 of nominal, and neither the zero-state
kick nor the injection into A came back for 8..10 us.

**Cause.** Two things.
- The start-up's PMOS mirror line PP starts near VDD and is pulled down only by MNP's Ib/4 (about 20 nA)
  against four W=2 L=8 gates: it reached its level about 9 us after Ib (PP 1.93 V at 10.5 us, 0.86 V at
  21 us). Until then MPQ and MPU, the pull-ups of Q and X, give nothing: once the supply ramp's coupling
  through CQ is spent, Q cannot rise again, so the floor that the kick should keep does not exist.
- The strong kick holds PG at VSS until IB passes its threshold, and the IB node must first charge: the
  core overshoots further the faster PG falls.

**Fix.** MNP 4 units (Ib into the mirror) and every PMOS of the mirror W=1 L=4 (Ib/4 a unit, a quarter of
the gate area): PP settles within about 2 us of Ib, and X came back at 14 us in the same run. The kick MNK
W=0.42 L=8 (2.6..8.8 uA, still above the 1.3 uA the bank's gates need during the ramp, by estimate): PG
falls more slowly and the core overshoots less. Code 0 at slow_cold 1.98 V: 37.9 us (39.1 us with the
mirror change alone); code 32 at the six corner points 26.2..32.5 us (sign-off bench); code 63 22.8..37.0 us.
Static current of the cell 0.13..0.38 uA (0.10..0.31 before), under the 0.5 uA budget.
